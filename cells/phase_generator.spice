* ======================================================================
* phase_generator.spice  Non-overlapping sample and amplify phases
* ======================================================================

.subckt phase_generator vdd vss clk park_sample park_amplify p1 p1b p1e p1eb p1d p1db p2 p2b strobe

* ----------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------

* Every PMOS that is off in power-down is 0.18 um long and 25% wider than
* a 0.15 um device of the same drive. At ff_hot a 0.15 um PMOS leaks about
* 57 nA/um and a 0.18 um one 1.4 nA/um, and the drivers' leakage alone
* would be eight times the standby limit.

XMN1     clock_bar           clk                 vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP1     clock_bar           clk                 vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08
XMN2     clock               clock_bar           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP2     clock               clock_bar           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08

* ----------------------------------------------------------------------
* NOR latch
* ----------------------------------------------------------------------

* Each request waits for the other phase as seen on its driven line.
* A slow edge on a heavily loaded line then widens the gap instead
* of closing it.
*
* park_sample and park_amplify hold a request low in power-down. Each
* changes only while its own request is held low by the clock, so a
* phase is never cut short. Their series PMOS are three times wider
* than the clock's, because they stay on in normal operation and slow
* the rise of the request.
XMP50    request1_top        park_sample         vdd                 vdd  sky130_fd_pr__pfet_01v8  w=7.5   l=0.18  ad=2.175   as=2.175   pd=15.58  ps=15.58
XMP3     request1_mid        clock_bar           request1_top        vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP4     request1            return2             request1_mid        vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMN3     request1            clock_bar           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMN4     request1            return2             vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMN50    request1            park_sample         vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP51    request2_top        park_amplify        vdd                 vdd  sky130_fd_pr__pfet_01v8  w=7.5   l=0.18  ad=2.175   as=2.175   pd=15.58  ps=15.58
XMP5     request2_mid        clock               request2_top        vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP6     request2            return1             request2_mid        vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMN5     request2            clock               vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMN6     request2            return1             vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMN51    request2            park_amplify        vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

* Return delays, eight stages of L = 1 um, about 0.45 ns a stage at ff_hot
* and 0.3 ns at ff, -20 C and 1.98 V, where six stages left 1.96 ns of gap.
XMN7     return1_1           p1                  vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP7     return1_1           p1                  vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN8     return1_2           return1_1           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP8     return1_2           return1_1           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN9     return1_3           return1_2           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP9     return1_3           return1_2           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN10    return1_4           return1_3           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP10    return1_4           return1_3           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN11    return1_5           return1_4           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP11    return1_5           return1_4           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN46    return1_6           return1_5           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP46    return1_6           return1_5           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN47    return1_7           return1_6           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP47    return1_7           return1_6           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN12    return1             return1_7           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP12    return1             return1_7           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26

XMN13    return2_1           p2                  vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP13    return2_1           p2                  vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN14    return2_2           return2_1           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP14    return2_2           return2_1           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN15    return2_3           return2_2           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP15    return2_3           return2_2           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN16    return2_4           return2_3           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP16    return2_4           return2_3           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN17    return2_5           return2_4           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP17    return2_5           return2_4           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN48    return2_6           return2_5           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP48    return2_6           return2_5           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN49    return2_7           return2_6           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP49    return2_7           return2_6           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN18    return2             return2_7           vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP18    return2             return2_7           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* ----------------------------------------------------------------------
* Early phase p1e
* ----------------------------------------------------------------------

XMN19    request1_bar        request1            vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP19    request1_bar        request1            vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN20    p1e                 request1_bar        vss                 vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP20    p1e                 request1_bar        vdd                 vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.18  ad=0.725   as=0.725   pd=5.58   ps=5.58
XMN21    p1eb                request1            vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP21    p1eb                request1            vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* ----------------------------------------------------------------------
* Sampling phase p1 and output short p1d
* ----------------------------------------------------------------------

* p1 rises with request1 and falls four stages after it. p1d falls
* with request1 and rises six stages after it, which keeps the output
* short open until the next stage has let go of its sample.
XMN22    lead1               request1_bar        vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP22    lead1               request1_bar        vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN23    lead2               lead1               vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP23    lead2               lead1               vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN24    lead3               lead2               vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP24    lead3               lead2               vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN25    lead4               lead3               vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP25    lead4               lead3               vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN26    lead5               lead4               vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP26    lead5               lead4               vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN27    lead6               lead5               vss                 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMP27    lead6               lead5               vdd                 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN28    sample_request      request1_bar        sample_request_mid  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN29    sample_request_mid  lead4               vss                 vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP28    sample_request      request1_bar        vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08
XMP29    sample_request      lead4               vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08
XMP30    short_request_mid   request1_bar        vdd                 vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP31    short_request       lead6               short_request_mid   vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMN30    short_request       request1_bar        vss                 vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN31    short_request       lead6               vss                 vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* p1 drives 528 um of lvt gate, p1b 792 um of PMOS gate
XMN32    sample_bar          sample_request      vss                 vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP32    sample_bar          sample_request      vdd                 vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58
XMN33    p1                  sample_bar          vss                 vss  sky130_fd_pr__nfet_01v8  w=18    l=0.15  ad=5.22    as=5.22    pd=36.58  ps=36.58
XMP33    p1                  sample_bar          vdd                 vdd  sky130_fd_pr__pfet_01v8  w=45    l=0.18  ad=13.05   as=13.05   pd=90.58  ps=90.58
XMN34    sample_true         sample_bar          vss                 vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP34    sample_true         sample_bar          vdd                 vdd  sky130_fd_pr__pfet_01v8  w=7.5   l=0.18  ad=2.175   as=2.175   pd=15.58  ps=15.58
XMN35    p1b                 sample_true         vss                 vss  sky130_fd_pr__nfet_01v8  w=24    l=0.15  ad=6.96    as=6.96    pd=48.58  ps=48.58
XMP35    p1b                 sample_true         vdd                 vdd  sky130_fd_pr__pfet_01v8  w=48    l=0.15  ad=13.92   as=13.92   pd=96.58  ps=96.58

* p1d drives 94 um of lvt gate, p1db 141 um of PMOS gate
XMN36    short_bar           short_request       vss                 vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP36    short_bar           short_request       vdd                 vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMN37    p1d                 short_bar           vss                 vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58
XMP37    p1d                 short_bar           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.18  ad=2.9     as=2.9     pd=20.58  ps=20.58
XMN38    short_true          short_bar           vss                 vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP38    short_true          short_bar           vdd                 vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.18  ad=0.725   as=0.725   pd=5.58   ps=5.58
XMN39    p1db                short_true          vss                 vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58
XMP39    p1db                short_true          vdd                 vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58

* ----------------------------------------------------------------------
* Amplify phase p2 and strobe
* ----------------------------------------------------------------------

* p2 drives 44 um of lvt gate, p2b 66 um of PMOS gate, with the
* code drivers and the common-mode feedback switches
XMN40    amplify_bar         request2            vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP40    amplify_bar         request2            vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN41    p2                  amplify_bar         vss                 vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP41    p2                  amplify_bar         vdd                 vdd  sky130_fd_pr__pfet_01v8  w=7.5   l=0.18  ad=2.175   as=2.175   pd=15.58  ps=15.58
XMN42    amplify_true        amplify_bar         vss                 vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
XMP42    amplify_true        amplify_bar         vdd                 vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.18  ad=0.3625  as=0.3625  pd=3.08   ps=3.08
XMN43    p2b                 amplify_true        vss                 vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP43    p2b                 amplify_true        vdd                 vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58

* Strobe is sized to fall ahead of p2 at the rising clock edge with
* 50 fF of next-stage gate on it.
XMN44    strobe_bar          request2            vss                 vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP44    strobe_bar          request2            vdd                 vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMN45    strobe              strobe_bar          vss                 vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP45    strobe              strobe_bar          vdd                 vdd  sky130_fd_pr__pfet_01v8  w=7.5   l=0.18  ad=2.175   as=2.175   pd=15.58  ps=15.58

.ends phase_generator
