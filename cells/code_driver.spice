* ======================================================================
* code_driver.spice  Sample, share and feedback gates of one group
* ======================================================================

.subckt code_driver vdd vss bit p1 p2 sample sampleb share shareb feedback feedbackb n=1

* ----------------------------------------------------------------------
* Code bit
* ----------------------------------------------------------------------

* Every PMOS that is off in power-down is 0.18 um long and 25% wider than
* a 0.15 um device of the same drive. At ff_hot a 0.15 um PMOS leaks about
* 57 nA/um and a 0.18 um one 1.4 nA/um, and the drivers' leakage alone
* would be eight times the standby limit.

XMN1     bit_bar             bit                 vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP1     bit_bar             bit                 vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08
XMN2     bit_true            bit_bar             vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP2     bit_true            bit_bar             vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08

* ----------------------------------------------------------------------
* Sample and share
* ----------------------------------------------------------------------

XMN3     sample_request      p1                  sample_request_mid  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMN4     sample_request_mid  bit_true            vss                 vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP3     sample_request      p1                  vdd                 vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP4     sample_request      bit_true            vdd                 vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMN5     share_request       p2                  share_request_mid   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN6     share_request_mid   bit_true            vss                 vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP5     share_request       p2                  vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP6     share_request       bit_true            vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN7     sample_true         sample_request      vss                 vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMP7     sample_true         sample_request      vdd                 vdd  sky130_fd_pr__pfet_01v8  w=3.75  l=0.18  ad=1.0875  as=1.0875  pd=8.08   ps=8.08
XMN8     share_true          share_request       vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP8     share_true          share_request       vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08

* Output stages, n times for a group of n units. The share outputs are
* never fewer than four, because each share line carries about 30 fF of
* wiring in the drawn array, which a single unit drove in 7 ns at ss_hot.
* The sample outputs and their request gates are three times the share
* outputs, because each sample gate in the array is three units wide.
XMN9     sample              sample_request      vss                 vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58 m={n} mult={n}
XMP9     sample              sample_request      vdd                 vdd  sky130_fd_pr__pfet_01v8  w=3.75  l=0.18  ad=1.0875  as=1.0875  pd=8.08   ps=8.08 m={n} mult={n}
XMN10    sampleb             sample_true         vss                 vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58 m={n} mult={n}
XMP10    sampleb             sample_true         vdd                 vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58 m={n} mult={n}
XMN11    share               share_request       vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58 m={max(n,4)} mult={max(n,4)}
XMP11    share               share_request       vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08 m={max(n,4)} mult={max(n,4)}
XMN12    shareb              share_true          vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58 m={max(n,4)} mult={max(n,4)}
XMP12    shareb              share_true          vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58 m={max(n,4)} mult={max(n,4)}

* ----------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------

XMN13    feedback            bit_true            vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58 m={n} mult={n}
XMP13    feedback            bit_true            vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08 m={n} mult={n}
XMN14    feedbackb           bit_bar             vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58 m={n} mult={n}
XMP14    feedbackb           bit_bar             vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08 m={n} mult={n}

.ends code_driver
