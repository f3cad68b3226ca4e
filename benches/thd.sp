finegain thd: coherent sine at code 15, 1 Vpp differential output
* ======================================================================
* thd.sp  Whole stage, distortion of the held output samples
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* 5 cycles in 32 samples at 1 MS/s, 1 Vpp differential at code 15. The
* input-range sweep sets code_level = 0 and xamp = 0.25 for code 0, and
* the driver sweep sets rsource.
.param fin        = {5e6/32}
.param xamp       = {0.25*(87.5-15)/(87.5+15)}
.param vcmin      = 0.9
.param code_level = 1
.param rsource    = 2k

* ----------------------------------------------------------------------
* Clock: sampling phase first, falling edge at 600 ns
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)

* ----------------------------------------------------------------------
* Input sine around vcmin
* ----------------------------------------------------------------------
vx    xs    0     sin(0 {xamp} {fin})
bip   vips  0     v = vcmin + v(xs)
bin   vins  0     v = vcmin - v(xs)
rip   vips  inp   {rsource}
rin   vins  inn   {rsource}

* ----------------------------------------------------------------------
* Code 15, or code 0
* ----------------------------------------------------------------------
vbits gs    0     {code_level*vdd}
rg0   gs    gain0 1k
rg1   gs    gain1 1k
rg2   gs    gain2 1k
rg3   gs    gain3 1k

* ----------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
save v(clks) v(vips) v(vins) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+ v(outp) v(outn) v(holdp) v(holdn)
+ v(bottomp) v(bottomn) v(inp) v(inn)
+ v(xdut.xcore.xarray.wellp) v(xdut.xcore.xarray.welln)
+ v(xdut.xcore.xarray.bottomp) v(xdut.xcore.xarray.bottomn)
+ v(xdut.xcore.xarray.well0p) v(xdut.xcore.xarray.well0n) v(xdut.xcore.xarray.group0p) v(xdut.xcore.xarray.group0n)
+ v(xdut.xcore.xarray.well1p) v(xdut.xcore.xarray.well1n) v(xdut.xcore.xarray.group1p) v(xdut.xcore.xarray.group1n)
+ v(xdut.xcore.xarray.well2p) v(xdut.xcore.xarray.well2n) v(xdut.xcore.xarray.group2p) v(xdut.xcore.xarray.group2n)
+ v(xdut.xcore.xarray.well3p) v(xdut.xcore.xarray.well3n) v(xdut.xcore.xarray.group3p) v(xdut.xcore.xarray.group3n)
tran 1n 35.05u 0 10n

* ----------------------------------------------------------------------
* Forward bias of the input gates' PMOS junctions
* ----------------------------------------------------------------------
* Diffusion minus well, after the three warm-up cycles: the input and
* the bottom plate of each gate, and the side's well at each group's
* role switch.
let junction_forward_mv = -1e3
let forward = 0
set junction = none
foreach side p n
  let well = v(xdut.xcore.xarray.well$side)
  foreach node in$side xdut.xcore.xarray.bottom$side
    let diffusion = v($node) - well
    meas tran forward max diffusion from=3u to=35.05u
    if forward*1e3 > junction_forward_mv
      let junction_forward_mv = forward*1e3
      set junction = "$node to well$side"
    end
  end
  foreach group 0 1 2 3
    let well = v(xdut.xcore.xarray.well$group$side)
    foreach node in$side xdut.xcore.xarray.group$group$side xdut.xcore.xarray.well$side
      let diffusion = v($node) - well
      meas tran forward max diffusion from=3u to=35.05u
      if forward*1e3 > junction_forward_mv
        let junction_forward_mv = forward*1e3
        set junction = "$node to well$group$side"
      end
    end
  end
end
echo "junction_forward_mv = $&junction_forward_mv"
echo "largest forward bias from $junction"

let clk   = v(clks)
let vip   = v(vips)
let vin   = v(vins)
let g3    = v(xdut.code3)
let g2    = v(xdut.code2)
let g1    = v(xdut.code1)
let g0    = v(xdut.code0)
let outp  = v(outp)
let outn  = v(outn)
let holdp = v(holdp) - v(bottomp)
let holdn = v(holdn) - v(bottomn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata thd.txt clk vip vin g3 g2 g1 g0 outp outn holdp holdn
.endc
.end
