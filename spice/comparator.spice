*-------------------------------------------------------------------------------
* comparator.spice   dynamic latch comparator with slave latches
*-------------------------------------------------------------------------------
.subckt comparator VP VN P1 P1B P1D P1DB P3 P3B ST STB Y YB DH DHB DL DLB BS VDD VSS

*-------------------------------------------------------------------------------
* Gating
*-------------------------------------------------------------------------------
* Both latches evaluate while phi1 is high and START low. tailn switches the
* NMOS latch, tailp its complement switches the PMOS latch.
xtn1     tailn   P1B     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xtn2     tailn   ST      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xtp1     tsp     ST      VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u
xtp2     tailn   P1B     tsp     VDD  sg13_lv_pmos w=0.6u  l=0.3u
xtin     tailp   tailn   VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xtip     tailp   tailn   VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u

*-------------------------------------------------------------------------------
* NMOS-input latch, precharged high on phi3
*-------------------------------------------------------------------------------
* The input common mode runs from 0.1 to 0.9 of the excitation, and at 1.08 V
* no single stack of an input pair and a latch pair has headroom over all of
* it. The NMOS latch decides in the upper part, the PMOS latch in the lower,
* and both in between. Each rests at its own rail, where it reads undecided,
* so neither drives the slaves until it has tipped.
xnia     nxa     VP      nt      VSS  sg13_lv_nmos w=8u    l=1u    ng=4  $ Pelgrom area for offset
xnib     nxb     VN      nt      VSS  sg13_lv_nmos w=8u    l=1u    ng=4  $ Pelgrom area for offset
xnt      nt      tailn   VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u  $ gating device, short against standby leakage
xnla     na      nb      nxa     VSS  sg13_lv_nmos w=1u    l=0.5u  $ length against mismatch of l
xnlb     nb      na      nxb     VSS  sg13_lv_nmos w=1u    l=0.5u  $ length against mismatch of l
xnpa     na      nb      VDD     VDD  sg13_lv_pmos w=1u    l=0.5u  $ length against mismatch of l
xnpb     nb      na      VDD     VDD  sg13_lv_pmos w=1u    l=0.5u  $ length against mismatch of l
xnra     na      P3B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u
xnrb     nb      P3B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u
xnrxa    nxa     P3B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u
xnrxb    nxb     P3B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u

*-------------------------------------------------------------------------------
* PMOS-input latch, discharged low on phi3
*-------------------------------------------------------------------------------
xpia     pya     VN      pt      VDD  sg13_lv_pmos w=4u    l=0.75u ng=2  $ Pelgrom area for offset
xpib     pyb     VP      pt      VDD  sg13_lv_pmos w=4u    l=0.75u ng=2  $ Pelgrom area for offset
xpt      pt      tailp   VDD     VDD  sg13_lv_pmos w=2u    l=0.5u  $ gating device
xpla     pa      pb      pya     VDD  sg13_lv_pmos w=1u    l=0.5u  $ length against mismatch of l
xplb     pb      pa      pyb     VDD  sg13_lv_pmos w=1u    l=0.5u  $ length against mismatch of l
xpna     pa      pb      VSS     VSS  sg13_lv_nmos w=1u    l=0.5u  $ length against mismatch of l
xpnb     pb      pa      VSS     VSS  sg13_lv_nmos w=1u    l=0.5u  $ length against mismatch of l
xpra     pa      P3      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xprb     pb      P3      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xprya    pya     P3      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xpryb    pyb     P3      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u

*-------------------------------------------------------------------------------
* Slave latches
*-------------------------------------------------------------------------------
* VP above VN pulls na low in the NMOS latch and pa high in the PMOS latch.
* set = not na or (pa and nb), rst = not nb or (pb and na): the NMOS latch
* decides wherever it has tipped, and the PMOS latch only where the NMOS latch
* rests, so the two can never set and reset together. At rest every gate
* here sits in the same state whatever the last decision was, so the latch
* outputs see no load that remembers it.
xg1n1    g1      pa      g1n     VSS  sg13_lv_nmos w=0.15u l=0.13u
xg1n2    g1n     nb      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xg1p1    g1      pa      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xg1p2    g1      nb      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xg2n1    g2      pb      g2n     VSS  sg13_lv_nmos w=0.15u l=0.13u
xg2n2    g2n     na      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xg2p1    g2      pb      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xg2p2    g2      na      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xsetn1   set     na      setn    VSS  sg13_lv_nmos w=0.15u l=0.13u
xsetn2   setn    g1      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xsetp1   set     na      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xsetp2   set     g1      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xrstn1   rst     nb      rstn    VSS  sg13_lv_nmos w=0.15u l=0.13u
xrstn2   rstn    g2      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xrstp1   rst     nb      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xrstp2   rst     g2      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u

* Cross-coupled NOR pair: Y = not (rst or YB), YB = not (set or Y or ST).
* START clears YB and so sets Y.
xyn1     Y       rst     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xyn2     Y       YB      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xyp1     yp1     rst     VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u
xyp2     Y       YB      yp1     VDD  sg13_lv_pmos w=0.6u  l=0.3u
xybn1    YB      set     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xybn2    YB      Y       VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xybn3    YB      ST      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xybp1    ybp1    set     VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u
xybp2    ybp2    Y       ybp1    VDD  sg13_lv_pmos w=0.6u  l=0.3u
xybp3    YB      ST      ybp2    VDD  sg13_lv_pmos w=0.6u  l=0.3u

*-------------------------------------------------------------------------------
* DAC enables and bitstream
*-------------------------------------------------------------------------------
* The select steers the phi1' ramps onto one enable pair and holds the other
* pair off. Every steering gate is driven by Y and its own inverse, never by
* YB, which falls together with Y in the slaves' forbidden state, so DH and DL
* are exclusive by construction. Each DAC switch turns on over t_d. Both
* latches have decided long before the ramps reach a threshold, and the slaves
* hold until phi3.
xyin     ynot    Y       VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xyip     ynot    Y       VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u

xdhtn    DH      Y       P1D     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdhtp    DH      ynot    P1D     VDD  sg13_lv_pmos w=0.3u  l=0.13u
xdhof    DH      ynot    VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xdhbtn   DHB     Y       P1DB    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdhbtp   DHB     ynot    P1DB    VDD  sg13_lv_pmos w=0.3u  l=0.13u
xdhbof   DHB     Y       VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u

xdltn    DL      ynot    P1D     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdltp    DL      Y       P1D     VDD  sg13_lv_pmos w=0.3u  l=0.13u
xdlof    DL      Y       VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xdlbtn   DLB     ynot    P1DB    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdlbtp   DLB     Y       P1DB    VDD  sg13_lv_pmos w=0.3u  l=0.13u
xdlbof   DLB     ynot    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u

* bitstream buffer
xbufn    BS      ynot    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xbufp    BS      ynot    VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
xwna     na      VSS  cparasitic c=2f
xwnb     nb      VSS  cparasitic c=2f
xwpa     pa      VSS  cparasitic c=2f
xwpb     pb      VSS  cparasitic c=2f
xwy      Y       VSS  cparasitic c=1f
xwyb     YB      VSS  cparasitic c=1f

* These capacitors are for the simulator. A slave node of a few fF is
* invisible to ngspice's step control at its default charge tolerance, and a
* long step can land on the latch's other state. 25 fF makes such a flip a
* truncation error that ngspice rejects. They cost about 18 nW.
xcy      Y       VSS  cap_cmim w=4u l=4u
xcyb     YB      VSS  cap_cmim w=4u l=4u
.ends comparator
