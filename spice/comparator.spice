*-------------------------------------------------------------------------------
* comparator.spice   dynamic latch comparator with slave latches
*-------------------------------------------------------------------------------
.subckt comparator VP VN P1 P1B P1D P1DB P3 P3B ST EN Y YB DH DHB DL DLB BS VDD VSS

*-------------------------------------------------------------------------------
* Master latch
*-------------------------------------------------------------------------------
* input devices, OUTP side sees VN and OUTN side sees VP on both rails
xinnp       ndrp    VN      VSS     VSS  sg13_lv_nmos w=8u    l=1u    ng=4  $ Pelgrom area for offset
xinnn       ndrn    VP      VSS     VSS  sg13_lv_nmos w=8u    l=1u    ng=4  $ Pelgrom area for offset
xinpp       pdrp    VN      phead   VDD  sg13_lv_pmos w=8u    l=1u    ng=4  $ Pelgrom area for offset
xinpn       pdrn    VP      phead   VDD  sg13_lv_pmos w=8u    l=1u    ng=4  $ Pelgrom area for offset

* The PMOS input sources hang from a header that opens in standby. Near the
* low end of the common mode the input gates would otherwise tunnel about
* 2 nA each from VDD at the fast corner.
xheader     phead   enb     VDD     VDD  sg13_lv_pmos w=4u    l=0.5u  ng=2  $ cuts input gate tunnelling

* The gating devices sit between the input devices and the latch, so the large
* input channels stay off the latch while it resets. Otherwise the reset level
* follows the input common mode toward one rail.
xgatenp     nsrcp   P1      ndrp    VSS  sg13_lv_nmos w=2u    l=0.13u  $ short, low on-resistance
xgatenn     nsrcn   P1      ndrn    VSS  sg13_lv_nmos w=2u    l=0.13u  $ short, low on-resistance
xgatepp     psrcp   P1B     pdrp    VDD  sg13_lv_pmos w=2u    l=0.5u   $ long PMOS leaks less
xgatepn     psrcn   P1B     pdrn    VDD  sg13_lv_pmos w=2u    l=0.5u   $ long PMOS leaks less

* cross-coupled pair
xlatnp      outp    outn    nsrcp   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=2  $ speed and output load against matching
xlatnn      outn    outp    nsrcn   VSS  sg13_lv_nmos w=2u    l=0.5u  ng=2  $ speed and output load against matching
xlatpp      outp    outn    psrcp   VDD  sg13_lv_pmos w=2u    l=0.5u  ng=2  $ speed and output load against matching
xlatpn      outn    outp    psrcn   VDD  sg13_lv_pmos w=2u    l=0.5u  ng=2  $ speed and output load against matching

* Weak restore devices bypass each input device once the pair has tipped. Near
* either rail one input pair is off, and without them the losing (or winning)
* output would hang at mid-rail. They are kept weak so that they carry little
* current while both outputs still sit at the reset level.
xrstnp      ndrp    outn    VSS     VSS  sg13_lv_nmos w=0.15u l=1u  $ weak
xrstnn      ndrn    outp    VSS     VSS  sg13_lv_nmos w=0.15u l=1u  $ weak
xrstpp      pdrp    outn    phead   VDD  sg13_lv_pmos w=0.15u l=1u  $ weak
xrstpn      pdrn    outp    phead   VDD  sg13_lv_pmos w=0.15u l=1u  $ weak

* The matching clamps take each input drain on the other side to its rail as
* well, so both sides end every decision in the same state. Near a rail the
* weak input pair cannot do it, and the drains it leaves behind would kick
* the C0 plates unequally through the input gate overlap.
xclpnp      ndrp    outp    VSS     VSS  sg13_lv_nmos w=0.15u l=1u  $ as the restore
xclpnn      ndrn    outn    VSS     VSS  sg13_lv_nmos w=0.15u l=1u  $ as the restore
xclppp      pdrp    outp    phead   VDD  sg13_lv_pmos w=0.15u l=1u  $ as the restore
xclppn      pdrn    outn    phead   VDD  sg13_lv_pmos w=0.15u l=1u  $ as the restore

* Reset on phi3 shorts the outputs, so they share their charge and meet near
* mid-rail, where both input pairs have gain at the next phi1.
xeqn        outp    P3      outn    VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ short, leaks least
xeqp        outp    P3B     outn    VDD  sg13_lv_pmos w=0.5u  l=0.3u  $ 1.6 us to settle

* The losing side leaves its source node floating at whatever level it reached,
* so the source nodes are shorted as well to avoid a memory of the last decision.
xeqsn       nsrcp   P3      nsrcn   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ short, leaks least
xeqsp       psrcp   P3B     psrcn   VDD  sg13_lv_pmos w=0.5u  l=0.3u  $ 1.6 us to settle

* Standby parks both outputs low. With an output high, the gate of the
* opposite NMOS latch device would tunnel several nA at the fast corner.
xparkp      outp    enb     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ minimum gate area
xparkn      outn    enb     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ minimum gate area

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------
* Logic NMOS use the minimum length, which leaks least in this kit at 70 C
* (about 1 nA/um against 8 nA/um at 0.5 um). Logic PMOS use 0.3 um or more.
* enable inverse
xenbn       enb     EN      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xenbp       enb     EN      VDD     VDD  sg13_lv_pmos w=0.6u  l=0.5u

* forceb = not (ST or not EN)
xfbn1       forceb  ST      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xfbn2       forceb  enb     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xfbp1       fbmid   ST      VDD     VDD  sg13_lv_pmos w=1u    l=0.5u
xfbp2       forceb  enb     fbmid   VDD  sg13_lv_pmos w=1u    l=0.5u
xfn         force   forceb  VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xfp         force   forceb  VDD     VDD  sg13_lv_pmos w=0.6u  l=0.5u

* sample = P1 and not P1D and not force
xsmn1       sample  P1B     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsmn2       sample  P1D     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsmn3       sample  force   VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsmp1       smid1   force   VDD     VDD  sg13_lv_pmos w=1.5u  l=0.5u
xsmp2       smid2   P1D     smid1   VDD  sg13_lv_pmos w=1.5u  l=0.5u
xsmp3       sample  P1B     smid2   VDD  sg13_lv_pmos w=1.5u  l=0.5u

*-------------------------------------------------------------------------------
* Slave latches
*-------------------------------------------------------------------------------
* The master outputs are gated by sample and buffered before they reach the
* slaves. Both gates rest the same way whatever the last decision was, so the
* load on the master carries no memory of it.
xsetn1      setb    sample  sn1     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsetn2      sn1     outp    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsetp1      setb    sample  VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xsetp2      setb    outp    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xsetin      set     setb    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsetip      set     setb    VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u

xrsetn1     resetb  sample  rn1     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xrsetn2     rn1     outn    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xrsetp1     resetb  sample  VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xrsetp2     resetb  outn    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xrsetin     reset   resetb  VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xrsetip     reset   resetb  VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u

* Y = not (reset or YB)
xyn1        Y       reset   VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xyn2        Y       YB      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xyp1        yp1     reset   VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u
xyp2        Y       YB      yp1     VDD  sg13_lv_pmos w=0.6u  l=0.3u

* YB = not (set or Y or force), force clears YB and so sets Y
xybn1       YB      set     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xybn2       YB      Y       VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xybn3       YB      force   VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xybp1       ybp1    force   VDD     VDD  sg13_lv_pmos w=0.9u  l=0.3u
xybp2       ybp2    set     ybp1    VDD  sg13_lv_pmos w=0.9u  l=0.3u
xybp3       YB      Y       ybp2    VDD  sg13_lv_pmos w=0.9u  l=0.3u

*-------------------------------------------------------------------------------
* DAC enables and bitstream
*-------------------------------------------------------------------------------
* DHB = not (P1D and Y and EN), EN drops both enables at once in standby
xdhn1       DHB     P1D     dh1     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdhn2       dh1     Y       dh2     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdhn3       dh2     EN      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdhp1       DHB     P1D     VDD     VDD  sg13_lv_pmos w=0.3u  l=1u
xdhp2       DHB     Y       VDD     VDD  sg13_lv_pmos w=0.3u  l=1u
xdhp3       DHB     EN      VDD     VDD  sg13_lv_pmos w=0.3u  l=1u

* A long, narrow PMOS slows the rising enable edge to a few ns on purpose,
* which eases the step that the DAC switches put on the channel top plates.
* The NMOS stays short, since its gate is high in standby and a larger gate
* would tunnel.
xdhin       DH      DHB     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xdhip       DH      DHB     VDD     VDD  sg13_lv_pmos w=0.15u l=1u

xdln1       DLB     P1D     dl1     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdln2       dl1     YB      dl2     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdln3       dl2     EN      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xdlp1       DLB     P1D     VDD     VDD  sg13_lv_pmos w=0.3u  l=1u
xdlp2       DLB     YB      VDD     VDD  sg13_lv_pmos w=0.3u  l=1u
xdlp3       DLB     EN      VDD     VDD  sg13_lv_pmos w=0.3u  l=1u
xdlin       DL      DLB     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xdlip       DL      DLB     VDD     VDD  sg13_lv_pmos w=0.15u l=1u

* bitstream buffer
xbufn       BS      YB      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xbufp       BS      YB      VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
xwop        outp    VSS  cparasitic c=2f
xwon        outn    VSS  cparasitic c=2f
xwy         Y       VSS  cparasitic c=1f
xwyb        YB      VSS  cparasitic c=1f
.ends comparator
