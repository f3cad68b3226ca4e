# ======================================================================
# __init__.py  Drawn capacitor array and its extraction
# ======================================================================
# A package, so that reduce_netlist runs as a module from the root
# (python3 -m layout.reduce_netlist) and imports the gainmodel package.
