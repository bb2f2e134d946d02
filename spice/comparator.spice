*-------------------------------------------------------------------------------
* comparator.spice   rail-to-rail dynamic comparator with slave latch
*-------------------------------------------------------------------------------
.subckt comparator VP VN P1D P1DB P3 P3B STB Y YB DH DHB DL DLB BS VDD VSS

*-------------------------------------------------------------------------------
* NMOS integrating preamplifier
*-------------------------------------------------------------------------------
* The preamplifiers run only while P3B is high, a few tens of ns at the start
* of phi1. Between windows every node of an input device rests at the rail
* its gate can't invert, to keep the pairs' gate current off C0.
xn1a     dna    VP     tn     VSS  sg13_lv_nmos w=4u    l=2u   ng=2  $ Pelgrom area for offset
xn1b     dnb    VN     tn     VSS  sg13_lv_nmos w=4u    l=2u   ng=2  $ Pelgrom area for offset
xnt      tn     P3B    VSS    VSS  sg13_lv_nmos w=0.3u  l=2u   $ starved tail, holds the pair near threshold for gain
xnpa     dna    P3B    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
xnpb     dnb    P3B    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
xnpt     tn     P3B    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u

*-------------------------------------------------------------------------------
* PMOS integrating preamplifier
*-------------------------------------------------------------------------------
xp1a     dpa    VP     tp     VDD  sg13_lv_pmos w=4u    l=1u   ng=2  $ Pelgrom area for offset
xp1b     dpb    VN     tp     VDD  sg13_lv_pmos w=4u    l=1u   ng=2  $ Pelgrom area for offset
xpt      tp     P3     VDD    VDD  sg13_lv_pmos w=0.5u  l=2u   $ starved tail, as for the NMOS pair
xpna     dpa    P3     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xpnb     dpb    P3     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xpnt     tp     P3     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u

* In the upper part of the common-mode range only the NMOS pair conducts, and
* these devices carry its decision into the PMOS pair's outputs.
xxa      dpa    dnb    VDD    VDD  sg13_lv_pmos w=2u    l=1u   $ area for offset
xxb      dpb    dna    VDD    VDD  sg13_lv_pmos w=2u    l=1u   $ area for offset

*-------------------------------------------------------------------------------
* Latch
*-------------------------------------------------------------------------------
* A StrongARM stage clocked by dpa and dpb themselves. They rise to VDD at
* every common mode, so the latch always regenerates at full gate drive and
* never creeps near its metastable point.
* Each foot is two devices in series, with the area of one 2 um x 1 um device
* for offset. The precharge holds their drains at VDD between windows, where a
* single long foot leaks about 15 nA at the fast corner and the stack about 4.
xia1     xa     dpa    fa     VSS  sg13_lv_nmos w=2u    l=0.5u $ stacked against rest leakage
xia2     fa     dpa    VSS    VSS  sg13_lv_nmos w=2u    l=0.5u $ stacked against rest leakage
xib1     xb     dpb    fb     VSS  sg13_lv_nmos w=2u    l=0.5u $ stacked against rest leakage
xib2     fb     dpb    VSS    VSS  sg13_lv_nmos w=2u    l=0.5u $ stacked against rest leakage
xlna     oa     ob     xa     VSS  sg13_lv_nmos w=1u    l=0.5u $ length against mismatch of l
xlnb     ob     oa     xb     VSS  sg13_lv_nmos w=1u    l=0.5u $ length against mismatch of l
xlpa     oa     ob     VDD    VDD  sg13_lv_pmos w=0.5u  l=0.5u $ length against mismatch of l
xlpb     ob     oa     VDD    VDD  sg13_lv_pmos w=0.5u  l=0.5u $ length against mismatch of l
xra      oa     p3d    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
xrb      ob     p3d    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
xrxa     xa     p3d    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
xrxb     xb     p3d    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u

* The latch precharge waits for P3 to have emptied dpa and dpb, so it never
* fights a foot that is still on and can't flip a decided latch as the window
* closes. It lets go at once when the window opens.
xpdn     p3d    P3     VSS    VSS  sg13_lv_nmos w=0.15u l=1u   $ slow fall, the precharge delay
xpdp     p3d    P3     VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u

*-------------------------------------------------------------------------------
* Slave latch
*-------------------------------------------------------------------------------
* VP above VN pulls ob low. Y = not (ob and YB and STB), YB = not (oa and Y).
* Both master outputs rest high, which holds the last decision. The NMOS
* stacks are strong and the PMOS weak, to keep the common dip of both outputs
* at the start of a decision from reading as low.
xyn1     Y      ob     yn1    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xyn2     yn1    YB     yn2    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xyn3     yn2    STB    VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xyp1     Y      ob     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xyp2     Y      YB     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xyp3     Y      STB    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xybn1    YB     oa     ybn1   VSS  sg13_lv_nmos w=0.5u  l=0.13u
xybn2    ybn1   Y      VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xybp1    YB     oa     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xybp2    YB     Y      VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u

*-------------------------------------------------------------------------------
* DAC enables and bitstream
*-------------------------------------------------------------------------------
* The select steers the phi1' ramps onto one enable pair and holds the other
* pair off. Every steering gate is driven by Y and its own inverse, so DH and
* DL are exclusive by construction. The slave has decided long before the
* ramps reach a threshold.
xyin     ynot   Y      VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xyip     ynot   Y      VDD    VDD  sg13_lv_pmos w=0.6u  l=0.3u

xdhtn    DH     Y      P1D    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdhtp    DH     ynot   P1D    VDD  sg13_lv_pmos w=0.3u  l=0.13u
xdhof    DH     ynot   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
xdhbtn   DHB    Y      P1DB   VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdhbtp   DHB    ynot   P1DB   VDD  sg13_lv_pmos w=0.3u  l=0.13u
xdhbof   DHB    Y      VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u

xdltn    DL     ynot   P1D    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdltp    DL     Y      P1D    VDD  sg13_lv_pmos w=0.3u  l=0.13u
xdlof    DL     Y      VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
xdlbtn   DLB    ynot   P1DB   VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdlbtp   DLB    Y      P1DB   VDD  sg13_lv_pmos w=0.3u  l=0.13u
xdlbof   DLB    ynot   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u

* bitstream buffer
xbufn    BS     ynot   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xbufp    BS     ynot   VDD    VDD  sg13_lv_pmos w=0.6u  l=0.3u
*-------------------------------------------------------------------------------
* Latch node capacitors
*-------------------------------------------------------------------------------
* These are for the simulator. A latch node of a few fF is invisible to
* ngspice's step control at its default charge tolerance, and a long step over
* the end of the window can land on the latch's other state. With 25 fF and
* reltol=1e-4 no such flip was seen, where reltol=1e-3 still let one through.
* They cost about 20 nW.
xcoa     oa     VSS  cap_cmim w=4u l=4u
xcob     ob     VSS  cap_cmim w=4u l=4u
xcy      Y      VSS  cap_cmim w=4u l=4u
xcyb     YB     VSS  cap_cmim w=4u l=4u
.ends comparator
