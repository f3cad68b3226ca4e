* ======================================================================
* capacitor_array.spice  Merged MIM array with bottom-plate switches
* ======================================================================

.subckt capacitor_array vdd vss inp inn sump sumn outp outn vcmtop p1 p1b p1e p1eb p1d p1db p2 p2b
+ s0 s0b h0 h0b f0 f0b s1 s1b h1 h1b f1 f1b s2 s2b h2 h2b f2 f2b s3 s3b h3 h3b f3 f3b

* Every bottom-plate gate is built from one unit transmission gate,
* lvt NMOS 1/0.15 and PMOS 1.5/0.15, per 10 fF that it drives. The
* unit keeps on-resistance times capacitance under 2.5 ns across
* 0.55 to 1.25 V even at ss and -20 C, where both devices are near
* threshold around 0.9 V.

* The input gates (fixed and group sample) are three units wide per
* 10 fF. At one unit, the level-dependent lag of the bottom plates
* behind the input set HD3 at ss and -20 C.

* The PMOS of the input gates sit in wells of their own. With their body
* on vdd, both devices were near threshold around 0.93 V at ss and -20 C,
* and the bottom plates' lag behind the input (1.2 ns) set HD3 near
* -71 dBc. A well that follows the input in the sampling phase raises the
* least conductance of a gate three units wide from 17 to 57 uS there.
*
* In the amplify phase the wells of side P and side N are shorted, as the
* bottom plates are, so they sit at the sampled common mode and hold no
* charge from a supply. A well that returned to vdd (an earlier revision)
* was recharged from vdd and emptied into the input every cycle, about
* 0.2 uA into each input. A well tied to the input for good forward-biased
* the drains on the shared bottom plates (8 nA at ss_hot).
*
* A merged group in feedback holds its bottom plate on an output, up to
* 0.35 V above the sampled common mode, so each group has a well of its
* own. It joins its side's well while the group samples and sits on vdd
* while the group is in feedback. Both role switches are 0.5 um long,
* because the off switch stands between vdd and the input's well (27 nA
* at ff_hot in a 0.15 um PMOS, about 1 pA at 0.5 um).

* ----------------------------------------------------------------------
* Fixed sampling units, side P
* ----------------------------------------------------------------------

XCSP     sump        bottomp     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=87 mult=87
XCSHP1   middlesp    bottomp     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCSHP2   middlesp    sump        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* input switch, three unit gates per 10 fF
XMINPN   bottomp     p1          inp         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=88 mult=88
XMINPP   bottomp     p1b         inp         wellp sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=88 mult=88

* ----------------------------------------------------------------------
* Fixed sampling units, side N
* ----------------------------------------------------------------------

XCSN     sumn        bottomn     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=87 mult=87
XCSHN1   middlesn    bottomn     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCSHN2   middlesn    sumn        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

XMINNN   bottomn     p1          inn         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=88 mult=88
XMINNP   bottomn     p1b         inn         welln sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=88 mult=88

* ----------------------------------------------------------------------
* Fixed share switch, P to N
* ----------------------------------------------------------------------

* sees the two 87.5-unit plates in series
XMSHN    bottomp     p2          bottomn     vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=44 mult=44
XMSHP    bottomp     p2b         bottomn     vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=44 mult=44

* ----------------------------------------------------------------------
* Fixed feedback units
* ----------------------------------------------------------------------

XCFP     sump        outp        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=72 mult=72
XCFHP1   middlefp    outp        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFHP2   middlefp    sump        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

XCFN     sumn        outn        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=72 mult=72
XCFHN1   middlefn    outn        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFHN2   middlefn    sumn        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* ----------------------------------------------------------------------
* Merged group 0, one unit a side
* ----------------------------------------------------------------------

XCG0P    sump        group0p     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=1 mult=1
XCG0N    sumn        group0n     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=1 mult=1

* sample, three unit gates per 10 fF
XMS0PN   group0p     s0          inp         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=1 mult=1
XMS0PP   group0p     s0b         inp         well0p sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=1 mult=1
XMS0NN   group0n     s0          inn         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=1 mult=1
XMS0NP   group0n     s0b         inn         well0n sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=1 mult=1

* share, kept at one unit gate
XMH0N    group0p     h0          group0n     vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=1 mult=1
XMH0P    group0p     h0b         group0n     vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=1 mult=1

* feedback
XMF0PN   group0p     f0          outp        vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=1 mult=1
XMF0PP   group0p     f0b         outp        vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=1 mult=1
XMF0NN   group0n     f0          outn        vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=1 mult=1
XMF0NP   group0n     f0b         outn        vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=1 mult=1

* ----------------------------------------------------------------------
* Merged group 1, two units a side
* ----------------------------------------------------------------------

XCG1P    sump        group1p     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2
XCG1N    sumn        group1n     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2

XMS1PN   group1p     s1          inp         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=2 mult=2
XMS1PP   group1p     s1b         inp         well1p sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=2 mult=2
XMS1NN   group1n     s1          inn         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=2 mult=2
XMS1NP   group1n     s1b         inn         well1n sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=2 mult=2

XMH1N    group1p     h1          group1n     vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=1 mult=1
XMH1P    group1p     h1b         group1n     vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=1 mult=1

XMF1PN   group1p     f1          outp        vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=2 mult=2
XMF1PP   group1p     f1b         outp        vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=2 mult=2
XMF1NN   group1n     f1          outn        vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=2 mult=2
XMF1NP   group1n     f1b         outn        vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=2 mult=2

* ----------------------------------------------------------------------
* Merged group 2, four units a side
* ----------------------------------------------------------------------

XCG2P    sump        group2p     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XCG2N    sumn        group2n     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4

XMS2PN   group2p     s2          inp         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=4 mult=4
XMS2PP   group2p     s2b         inp         well2p sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=4 mult=4
XMS2NN   group2n     s2          inn         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=4 mult=4
XMS2NP   group2n     s2b         inn         well2n sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=4 mult=4

XMH2N    group2p     h2          group2n     vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=2 mult=2
XMH2P    group2p     h2b         group2n     vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=2 mult=2

XMF2PN   group2p     f2          outp        vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=4 mult=4
XMF2PP   group2p     f2b         outp        vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=4 mult=4
XMF2NN   group2n     f2          outn        vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=4 mult=4
XMF2NP   group2n     f2b         outn        vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=4 mult=4

* ----------------------------------------------------------------------
* Merged group 3, eight units a side
* ----------------------------------------------------------------------

XCG3P    sump        group3p     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=8 mult=8
XCG3N    sumn        group3n     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=8 mult=8

XMS3PN   group3p     s3          inp         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=8 mult=8
XMS3PP   group3p     s3b         inp         well3p sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=8 mult=8
XMS3NN   group3n     s3          inn         vss  sky130_fd_pr__nfet_01v8_lvt   w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58 m=8 mult=8
XMS3NP   group3n     s3b         inn         well3n sky130_fd_pr__pfet_01v8       w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58  ps=9.58 m=8 mult=8

XMH3N    group3p     h3          group3n     vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=4 mult=4
XMH3P    group3p     h3b         group3n     vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=4 mult=4

XMF3PN   group3p     f3          outp        vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=8 mult=8
XMF3PP   group3p     f3b         outp        vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=8 mult=8
XMF3NN   group3n     f3          outn        vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=8 mult=8
XMF3NP   group3n     f3b         outn        vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=8 mult=8

* ----------------------------------------------------------------------
* Input-gate wells
* ----------------------------------------------------------------------

* to the input in the sampling phase, one unit gate, which moves the
* wells and their junctions (about 0.5 pF a side) well inside p1
XMWSPN   wellp       p1          inp         vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMWSPP   wellp       p1b         inp         wellp sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMWSNN   welln       p1          inn         vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMWSNP   welln       p1b         inn         welln sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58

* P to N in the amplify phase, as the bottom plates
XMWHN    wellp       p2          welln       vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMWHP    wellp       p2b         welln       vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58

* group wells, to the side's well while sampling, to vdd in feedback
XMW0PN   well0p      f0b         wellp       vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMW0PP   well0p      f0          wellp       well0p sky130_fd_pr__pfet_01v8     w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMV0P    well0p      f0b         vdd         vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMW0NN   well0n      f0b         welln       vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMW0NP   well0n      f0          welln       well0n sky130_fd_pr__pfet_01v8     w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMV0N    well0n      f0b         vdd         vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMW1PN   well1p      f1b         wellp       vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMW1PP   well1p      f1          wellp       well1p sky130_fd_pr__pfet_01v8     w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMV1P    well1p      f1b         vdd         vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMW1NN   well1n      f1b         welln       vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMW1NP   well1n      f1          welln       well1n sky130_fd_pr__pfet_01v8     w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMV1N    well1n      f1b         vdd         vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMW2PN   well2p      f2b         wellp       vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMW2PP   well2p      f2          wellp       well2p sky130_fd_pr__pfet_01v8     w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMV2P    well2p      f2b         vdd         vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMW2NN   well2n      f2b         welln       vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMW2NP   well2n      f2          welln       well2n sky130_fd_pr__pfet_01v8     w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMV2N    well2n      f2b         vdd         vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMW3PN   well3p      f3b         wellp       vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMW3PP   well3p      f3          wellp       well3p sky130_fd_pr__pfet_01v8     w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMV3P    well3p      f3b         vdd         vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMW3NN   well3n      f3b         welln       vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMW3NP   well3n      f3          welln       well3n sky130_fd_pr__pfet_01v8     w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58
XMV3N    well3n      f3b         vdd         vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.5   ad=0.435  as=0.435  pd=3.58  ps=3.58

* ----------------------------------------------------------------------
* Top-plate and middle-node resets
* ----------------------------------------------------------------------

* top plates, about 2 pF a side settled well inside p1
XMTP     sump        p1e         vcmtop      vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMTN     sumn        p1e         vcmtop      vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

* Half-width dummies on p1eb take back about half of the channel
* charge that the top-plate switches release as p1e falls.
XMDP     sump        p1eb        sump        vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMDN     sumn        p1eb        sumn        vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* half-unit middle nodes, 20 fF each
XMRSP    middlesp    p1e         vcmtop      vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRSN    middlesn    p1e         vcmtop      vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRFP    middlefp    p1e         vcmtop      vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRFN    middlefn    p1e         vcmtop      vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------
* Output short
* ----------------------------------------------------------------------

* sees 1 pF load and up to 87.5 feedback units a side, in series
XMOSN    outp        p1d         outn        vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=94 mult=94
XMOSP    outp        p1db        outn        vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=94 mult=94

.ends capacitor_array
