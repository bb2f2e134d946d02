*-------------------------------------------------------------------------------
* phasegen.spice   non-overlapping clock phases for the modulator
*-------------------------------------------------------------------------------
.subckt phasegen CLK EN P1 P1B P1D P1DB P2 P2B P3 P3B ST STB VDD VSS

* Standby leakage sets the lengths. In this kit a longer NMOS leaks more (its
* threshold falls with length), so logic NMOS stay at the minimum length, and
* PMOS get L = 0.3u, which cuts their off current threefold at ff, 70 C.

*-------------------------------------------------------------------------------
* Enable latch and gated clock
*-------------------------------------------------------------------------------
xclkin   clkb   CLK    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xclkip   clkb   CLK    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xenin    enb    EN     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xenip    enb    EN     VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u

* transparent while CLK is low
xlatn    EN     clkb   lm     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xlatp    EN     CLK    lm     VDD  sg13_lv_pmos w=0.45u l=0.3u
xlmin    lmb    lm     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xlmip    lmb    lm     VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xenln    enl    lmb    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xenlp    enl    lmb    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xlfbn    enl    CLK    lm     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xlfbp    enl    clkb   lm     VDD  sg13_lv_pmos w=0.45u l=0.3u

* EN itself also gates the clock, so EN low stops every phase at once
xckn1    ckb    CLK    ckn1   VSS  sg13_lv_nmos w=0.45u l=0.13u
xckn2    ckn1   enl    ckn2   VSS  sg13_lv_nmos w=0.45u l=0.13u
xckn3    ckn2   EN     VSS    VSS  sg13_lv_nmos w=0.45u l=0.13u
xckp1    ckb    CLK    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xckp2    ckb    enl    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xckp3    ckb    EN     VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xckin    ck     ckb    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xckip    ck     ckb    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u

*-------------------------------------------------------------------------------
* phi1
*-------------------------------------------------------------------------------
* p1n = ck and not P2. The long pull-up and its capacitor hold P1 back a few ns
* after P2 has fallen, which is the non-overlap time.
xp1n1    p1n    ckb    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp1n2    p1n    P2     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp1p1    p1s    ckb    VDD    VDD  sg13_lv_pmos w=0.15u l=2u
xp1p2    p1n    P2     p1s    VDD  sg13_lv_pmos w=0.15u l=2u
xp1c     p1n    VSS    cap_cmim w=4u l=4u

* a weak PMOS in the first stage keeps the crowbar current of the slow edge small
xp1xn    p1x    p1n    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
xp1xp    p1x    p1n    VDD    VDD  sg13_lv_pmos w=0.15u l=0.5u
xp1yn    p1y    p1x    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp1yp    p1y    p1x    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xp1bn    P1B    p1y    VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xp1bp    P1B    p1y    VDD    VDD  sg13_lv_pmos w=0.8u  l=0.3u
xp1on    P1     P1B    VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xp1op    P1     P1B    VDD    VDD  sg13_lv_pmos w=0.8u  l=0.3u

*-------------------------------------------------------------------------------
* phi1' delay
*-------------------------------------------------------------------------------
* A starved inverter ramps its capacitor over t_d on both edges. The sense
* inverter is long so that its crowbar current during the ramp stays small.
xd1p1    r1p    P1     VDD    VDD  sg13_lv_pmos w=0.15u l=5u
xd1p2    r1     P1     r1p    VDD  sg13_lv_pmos w=0.15u l=5u
xd1n1    r1     P1     r1n1   VSS  sg13_lv_nmos w=0.15u l=10u
xd1n2    r1n1   P1     r1n2   VSS  sg13_lv_nmos w=0.15u l=10u
xd1n3    r1n2   P1     VSS    VSS  sg13_lv_nmos w=0.15u l=10u
xd1c     r1     VSS    cap_cmim w=10u l=10u
xs1n     d1     r1     VSS    VSS  sg13_lv_nmos w=0.15u l=2u
xs1p     d1     r1     VDD    VDD  sg13_lv_pmos w=0.3u  l=2u

* two small stages sharpen the sense output before the drivers
xe1n     e1     d1     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
xe1p     e1     d1     VDD    VDD  sg13_lv_pmos w=0.15u l=0.5u
xe2n     e2     e1     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xe2p     e2     e1     VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xp1dbn   P1DB   e2     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp1dbp   P1DB   e2     VDD    VDD  sg13_lv_pmos w=0.5u  l=0.3u
xp1don   P1D    P1DB   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp1dop   P1D    P1DB   VDD    VDD  sg13_lv_pmos w=0.5u  l=0.3u

*-------------------------------------------------------------------------------
* phi2
*-------------------------------------------------------------------------------
* p2n = not ck and not P1D and EN, with the same slow pull-up as phi1
xp2n1    p2n    ck     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2n2    p2n    P1D    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2n3    p2n    enb    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2p1    p2s1   enb    VDD    VDD  sg13_lv_pmos w=0.3u  l=1u
xp2p2    p2s2   P1D    p2s1   VDD  sg13_lv_pmos w=0.3u  l=1u
xp2p3    p2n    ck     p2s2   VDD  sg13_lv_pmos w=0.3u  l=1u
xp2c     p2n    VSS    cap_cmim w=7u l=7u

* a weak PMOS in the first stage keeps the crowbar current of the slow edge small
xp2xn    p2x    p2n    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
xp2xp    p2x    p2n    VDD    VDD  sg13_lv_pmos w=0.15u l=0.5u
xp2yn    p2y    p2x    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2yp    p2y    p2x    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xp2bn    P2B    p2y    VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xp2bp    P2B    p2y    VDD    VDD  sg13_lv_pmos w=0.8u  l=0.3u
xp2on    P2     P2B    VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xp2op    P2     P2B    VDD    VDD  sg13_lv_pmos w=0.8u  l=0.3u

*-------------------------------------------------------------------------------
* phi3
*-------------------------------------------------------------------------------
* r3 falls slowly after P2 rises and returns at once, so P3 starts a few tens of
* ns into phi2 and ends with the clock edge that ends phi2.
xd3p     r3     P2     VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xd3n1    r3     P2     r3n    VSS  sg13_lv_nmos w=0.15u l=10u
xd3n2    r3n    P2     VSS    VSS  sg13_lv_nmos w=0.15u l=10u
xd3c     r3     VSS    cap_cmim w=7u l=7u
xs3n     d3     r3     VSS    VSS  sg13_lv_nmos w=0.15u l=1u
xs3p     d3     r3     VDD    VDD  sg13_lv_pmos w=0.3u  l=1u

xp3n1    P3B    d3     p3s    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp3n2    p3s    ckb    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp3p1    P3B    d3     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp3p2    P3B    ckb    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp3on    P3     P3B    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp3op    P3     P3B    VDD    VDD  sg13_lv_pmos w=0.5u  l=0.3u

*-------------------------------------------------------------------------------
* START
*-------------------------------------------------------------------------------
* seen: set by phi1' of cycle 0, cleared by EN low
xsa1n    seen   enb    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsa2n    seen   seenb  VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsa1p    sas    enb    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xsa2p    seen   seenb  sas    VDD  sg13_lv_pmos w=0.45u l=0.3u
xsb1n    seenb  P1D    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsb2n    seenb  seen   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsb1p    sbs    P1D    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xsb2p    seenb  seen   sbs    VDD  sg13_lv_pmos w=0.45u l=0.3u

xcseen   seen   VSS    cap_cmim w=4u l=4u
xcseenb  seenb  VSS    cap_cmim w=4u l=4u

* The first two latches open on the non-overlapping phases, so no input moves
* while its latch closes. The last opens on the clock fall of cycle 1, when q2
* has long been settled.
xq1      seen   q1     P2     P2B    EN     VDD VSS phasegen_latch
xq2      q1     q2     P1     P1B    EN     VDD VSS phasegen_latch
xq3      q2     q3     ckb    ck     EN     VDD VSS phasegen_latch

* stn = EN and not q3
xstn1    stn    enb    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xstn2    stn    q3     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xstp1    sts    enb    VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xstp2    stn    q3     sts    VDD  sg13_lv_pmos w=0.45u l=0.3u
xstbn    STB    stn    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xstbp    STB    stn    VDD    VDD  sg13_lv_pmos w=0.5u  l=0.3u
xston    ST     STB    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xstop    ST     STB    VDD    VDD  sg13_lv_pmos w=0.5u  l=0.3u
.ends phasegen

*-------------------------------------------------------------------------------
* Latch with clear, transparent while OPEN is high
*-------------------------------------------------------------------------------
.subckt phasegen_latch D Q OPEN SHUT ENABLE VDD VSS
xinn     D      OPEN   m      VSS  sg13_lv_nmos w=0.3u  l=0.13u
xinp     D      SHUT   m      VDD  sg13_lv_pmos w=0.45u l=0.3u

* mb = not (m and ENABLE), so Q clears while ENABLE is low
xmn1     mb     m      ms     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xmn2     ms     ENABLE VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xmp1     mb     ENABLE VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xmp2     mb     m      VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u
xqn      Q      mb     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xqp      Q      mb     VDD    VDD  sg13_lv_pmos w=0.45u l=0.3u

xcm      m      VSS    cap_cmim w=4u l=4u
xcmb     mb     VSS    cap_cmim w=4u l=4u
xcq      Q      VSS    cap_cmim w=4u l=4u
xfbn     Q      SHUT   m      VSS  sg13_lv_nmos w=0.3u  l=0.13u
xfbp     Q      OPEN   m      VDD  sg13_lv_pmos w=0.45u l=0.3u
.ends phasegen_latch
