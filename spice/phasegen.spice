*-------------------------------------------------------------------------------
* phasegen.spice   non-overlapping clock phases for the modulator
*-------------------------------------------------------------------------------
.subckt phasegen CLK EN P1 P1B P1D P1DB P2 P2B P2D P2DB P3 P3B ST STB VDD VSS

* Standby leakage sets the lengths. In this kit a longer NMOS leaks more (its
* threshold falls with length), so an NMOS that is off in standby stays at the
* minimum length or sits in a stack, and logic PMOS get L = 0.3u.

*-------------------------------------------------------------------------------
* Gated clock
*-------------------------------------------------------------------------------
* EN is taken while CLK is low (see the datasheet), so a plain gate starts and
* stops the clock on whole high halves.
xckn1    ckb    CLK    ckn    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xckn2    ckn    EN     VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xckp1    ckb    CLK    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xckp2    ckb    EN     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u

*-------------------------------------------------------------------------------
* phi1
*-------------------------------------------------------------------------------
* p1n = ck and not phi2'. The long pull-up and its capacitor hold phi1 back
* after phi2' has fallen, the non-overlap time. Slow edges come from long PMOS
* alone, because a long NMOS leaks more in standby.
xp1n1    p1n    ckb    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp1n2    p1n    P2D    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp1p1    p1s    ckb    VDD    VDD  sg13_lv_pmos w=0.15u l=1u
xp1p2    p1n    P2D    p1s    VDD  sg13_lv_pmos w=0.15u l=1u
xp1c     p1n    VSS    cap_cmim w=4u l=4u

* P1B takes the slow edge, so its own edge is kept slow too, a few ns on its
* wire and gates. The simulator then shortens its steps as the edge begins.
* A fast stage right behind a ramp switches inside one long step, where
* Newton, with no voltage limiting in the kit's MOS model, can diverge. It
* also keeps the crowbar current of the slow edge low.
xp1bn    P1B    p1n    VSS    VSS  sg13_lv_nmos w=0.15u l=0.5u
xp1bp    P1B    p1n    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.5u
xp1on    P1     P1B    VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xp1op    P1     P1B    VDD    VDD  sg13_lv_pmos w=0.8u  l=0.3u

*-------------------------------------------------------------------------------
* phi1'
*-------------------------------------------------------------------------------
* phi1' and its complement are ramps, not logic edges. Each comes from a
* starved device on a capacitor, rises (falls) over t_d after phi1 rises and
* returns at once when phi1 falls. They only drive switch gates, through the
* DAC steering of the comparator, and gates whose output the clock already
* holds, so no logic stage senses a slow edge. Such a stage would put the
* simulator's Newton steps through its whole gain at an unknown time.
xd1p     P1D    P1B    VDD    VDD  sg13_lv_pmos w=0.4u  l=10u  $ starved, sets t_d
xd1n     P1D    P1B    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xd1c     P1D    VSS    cap_cmim w=14u l=14u
xd2n     P1DB   P1     VSS    VSS  sg13_lv_nmos w=0.15u l=10u  $ starved, sets t_d
xd2p     P1DB   P1     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xd2c     P1DB   VSS    cap_cmim w=18u l=18u

*-------------------------------------------------------------------------------
* phi2
*-------------------------------------------------------------------------------
* p2f = not (not ck and not phi1'), then a slow rise as for phi1. P1DB only
* ramps while ckb holds p2f high. With EN low the clock is held low, so phi2
* and phi2' stay high in standby and every plate of the channels rests on a
* driven node.
xp2fn1   p2f    ckb    p2fn   VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2fn2   p2fn   P1DB   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2fp1   p2f    ckb    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp2fp2   p2f    P1DB   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp2nn    p2n    p2f    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2np    p2n    p2f    VDD    VDD  sg13_lv_pmos w=0.15u l=2u
xp2c     p2n    VSS    cap_cmim w=4u l=4u

* slow stage behind the ramp, as for P1B
xp2bn    P2B    p2n    VSS    VSS  sg13_lv_nmos w=0.15u l=0.5u
xp2bp    P2B    p2n    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.5u
xp2on    P2     P2B    VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
xp2op    P2     P2B    VDD    VDD  sg13_lv_pmos w=0.8u  l=0.3u

*-------------------------------------------------------------------------------
* phi2'
*-------------------------------------------------------------------------------
* Two slow-rise inverters in turn delay phi2 on both edges: r2a rises late
* after phi2 falls, r2b rises late after phi2 rises.
xr2an    r2a    P2     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
xr2ap    r2a    P2     VDD    VDD  sg13_lv_pmos w=0.15u l=2u
xr2ac    r2a    VSS    cap_cmim w=4u l=4u
xr2bn    r2b    r2a    VSS    VSS  sg13_lv_nmos w=0.15u l=0.5u
xr2bp    r2b    r2a    VDD    VDD  sg13_lv_pmos w=0.15u l=2u
xr2bc    r2b    VSS    cap_cmim w=4u l=4u

* slow stage behind the ramp, as for P1B
xp2dbn   P2DB   r2b    VSS    VSS  sg13_lv_nmos w=0.15u l=0.5u
xp2dbp   P2DB   r2b    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.5u
xp2don   P2D    P2DB   VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2dop   P2D    P2DB   VDD    VDD  sg13_lv_pmos w=0.6u  l=0.3u

*-------------------------------------------------------------------------------
* phi3
*-------------------------------------------------------------------------------
* phi3 = phi2 and phi2', inside phi2
xp3bn1   P3B    P2     p3n    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp3bn2   p3n    P2D    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp3bp1   P3B    P2     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp3bp2   P3B    P2D    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp3n     P3     P3B    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp3p     P3     P3B    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.3u

*-------------------------------------------------------------------------------
* START
*-------------------------------------------------------------------------------
* A chain of set-only latches, each cleared while EN is low: phi1 of cycle 0,
* phi2 of cycle 0, phi1 of cycle 1, and the fall of phi1 in cycle 1. START
* then covers the two forced decisions, and ends after the second has been
* applied and before phi2 shares it. The bridge and its cable have settled by
* then, so the preset leaves no common-mode error for the filter to work off.
* START is high in standby.
xsa      P1     EN     qa     EN  VDD VSS phasegen_set
xsb      P2     qa     qb     EN  VDD VSS phasegen_set
xsc      P1     qb     qc     EN  VDD VSS phasegen_set
xsd      P1B    qc     STB    EN  VDD VSS phasegen_set

xstn     ST     STB    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xstp     ST     STB    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.3u
.ends phasegen

*-------------------------------------------------------------------------------
* Set-only latch, cleared while ENABLE is low
*-------------------------------------------------------------------------------
* n = not (CLOCK and D, or Q and ENABLE)
.subckt phasegen_set CLOCK D Q ENABLE VDD VSS
xsn1     n      CLOCK  sn     VSS  sg13_lv_nmos w=0.15u l=0.13u
xsn2     sn     D      VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
xhn1     n      Q      hn     VSS  sg13_lv_nmos w=0.15u l=0.13u
xhn2     hn     ENABLE VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
xsp1     sp     CLOCK  VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xsp2     sp     D      VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u
xhp1     n      Q      sp     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xhp2     n      ENABLE sp     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xqn      Q      n      VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
xqp      Q      n      VDD    VDD  sg13_lv_pmos w=0.6u  l=0.3u

* These capacitors are for the simulator. At ngspice's default charge
* tolerance a latch node of a few fF is invisible to the step control, and a
* long step can land on the latch's other stable state. 25 fF makes a flip a
* truncation error that ngspice rejects. They cost area and no active power.
xcn      n      VSS    cap_cmim w=4u l=4u
xcq      Q      VSS    cap_cmim w=4u l=4u
.ends phasegen_set
