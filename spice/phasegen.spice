*-------------------------------------------------------------------------------
* phasegen.spice   clock phases, evaluation window and START
*-------------------------------------------------------------------------------
.subckt phasegen CLK EN P1 P1B P1D P1DB P2 P2B P2D P2DB P3 P3B ST STB VDD VSS

* Standby leakage sets the lengths. In this kit a longer NMOS leaks more (its
* threshold falls with length), so an NMOS that is off in standby with the
* supply across it stays at the minimum length, sits in a stack, or has its
* source on a phase that is high in standby. Logic PMOS get L = 0.3u.

* Each delay is a long device charging a capacitor, and the stage that senses
* it is itself slow, with edges of a few ns, before any fast stage. PSP has no
* Newton limiting in ngspice, and a fast stage that switches inside one long
* step behind a ramp can throw its nodes far outside the rails.

*-------------------------------------------------------------------------------
* phi1
*-------------------------------------------------------------------------------
* p1ramp = not (CLK and EN and not phi2'). It falls slowly through the long
* NMOS, which sets the gap after phi2' falls. The long NMOS sits on the output
* and takes the input that arrives last, so its channel never forms while the
* node below it floats. The charge of a long channel drove a floating stack
* node to several volts when EN rose.
xp1rn1   p1ramp  P2DB    p1rs1   VSS  sg13_lv_nmos w=0.15u l=10u    $ sets the gap
xp1rn2   p1rs1   CLK     p1rs2   VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp1rn3   p1rs2   EN      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp1rp1   p1ramp  CLK     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp1rp2   p1ramp  EN      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp1rp3   p1ramp  P2DB    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp1rc    p1ramp  VSS     cap_cmim w=3.5u l=3.5u

xp1p     P1      p1ramp  VDD     VDD  sg13_lv_pmos w=1.2u  l=0.4u   $ slow rise behind the ramp
xp1n     P1      p1ramp  VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xp1bp    P1B     P1      VDD     VDD  sg13_lv_pmos w=0.4u  l=0.3u
xp1bn    P1B     P1      VSS     VSS  sg13_lv_nmos w=0.7u  l=0.13u  $ fast fall, opens the window

*-------------------------------------------------------------------------------
* phi1'
*-------------------------------------------------------------------------------
* Two ramps over t_d that return at once when phi1 falls. They drive only the
* DAC switch gates through the comparator's steering, and the logic below
* looks at their return edge alone, while the clock already holds its output.
xd1p     P1D     p1ramp  VDD     VDD  sg13_lv_pmos w=0.15u l=10u    $ starved, sets t_d
xd1n     P1D     P1B     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xd1c     P1D     VSS     cap_cmim w=9u l=9u
xd2n     P1DB    P1      P2      VSS  sg13_lv_nmos w=0.15u l=20u    $ starved, sets t_d
xd2p     P1DB    P1      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xd2c     P1DB    VSS     cap_cmim w=12u l=12u

*-------------------------------------------------------------------------------
* phi2
*-------------------------------------------------------------------------------
* p2ramp = not (CLK and EN) and not phi1'. It rises slowly through the long
* PMOS once phi1' has returned. With EN low the clock is held low, so phi2
* and phi2' stay high in standby and every plate of the channels rests on a
* driven node.
xp2rn1   p2ramp  CLK     p2rs1   VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2rn2   p2rs1   EN      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xp2rn3   p2ramp  P1D     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xp2rp1   p2rs2   CLK     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp2rp2   p2rs2   EN      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp2rp3   p2ramp  P1D     p2rs2   VDD  sg13_lv_pmos w=0.15u l=3u     $ sets the gap
xp2rc    p2ramp  VSS     cap_cmim w=4u l=4u

xp2bn    P2B     p2ramp  VSS     VSS  sg13_lv_nmos w=0.15u l=0.5u   $ slow fall behind the ramp
xp2bp    P2B     p2ramp  VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xp2p     P2      P2B     VDD     VDD  sg13_lv_pmos w=0.8u  l=0.3u
xp2n     P2      P2B     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u

*-------------------------------------------------------------------------------
* phi2'
*-------------------------------------------------------------------------------
* p2dramp follows phi2 slowly on both edges.
xp2drp   p2dramp P2B     VDD     VDD  sg13_lv_pmos w=0.15u l=2u     $ sets the rise lag
xp2drn   p2dramp P2B     P2      VSS  sg13_lv_nmos w=0.15u l=8u     $ sets the fall lag
xp2drc   p2dramp VSS     cap_cmim w=4u l=4u

xp2dbn   P2DB    p2dramp VSS     VSS  sg13_lv_nmos w=0.15u l=0.5u   $ slow stage behind the ramp
xp2dbp   P2DB    p2dramp VDD     VDD  sg13_lv_pmos w=0.3u  l=0.5u   $ slow stage behind the ramp
xp2dp    P2D     P2DB    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.5u   $ weak rise
xp2dn    P2D     P2DB    VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u

*-------------------------------------------------------------------------------
* Evaluation window
*-------------------------------------------------------------------------------
* p3delay rises over t_e after phi1 rises and falls a few ns after phi1 falls.
* P3B = phi1 and not p3delay and not START.
xp3dp    p3delay p1ramp  VDD     VDD  sg13_lv_pmos w=0.15u l=3.5u   $ sets t_e
xp3dn    p3delay P1B     VSS     VSS  sg13_lv_nmos w=0.15u l=2u     $ slow fall, keeps the START pulse
xp3dc    p3delay VSS     cap_cmim w=5.5u l=5.5u

xp3bp1   p3bs1   ST      VDD     VDD  sg13_lv_pmos w=1.2u  l=0.13u  $ window opens within 3 ns of phi1
xp3bp2   p3bs2   p3delay p3bs1   VDD  sg13_lv_pmos w=1.2u  l=0.13u  $ window opens within 3 ns of phi1
xp3bp3   P3B     P1B     p3bs2   VDD  sg13_lv_pmos w=1.2u  l=0.13u  $ window opens within 3 ns of phi1
xp3bn1   P3B     P1B     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xp3bn2   P3B     p3delay VSS     VSS  sg13_lv_nmos w=0.15u l=1u     $ slow fall behind the ramp
xp3bn3   P3B     ST      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xp3p     P3      P3B     VDD     VDD  sg13_lv_pmos w=0.6u  l=0.3u
xp3n     P3      P3B     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u

*-------------------------------------------------------------------------------
* START
*-------------------------------------------------------------------------------
* Two set-only latches, released together when EN rises. armed is set while
* phi2 is high and phi2' still low, which first happens as phi2 rises in
* cycle 0. ST then falls as phi1 falls with armed set, which is first in
* cycle 1. p3delay holds that path open for a few ns after phi1 falls and is
* low long before phi2 rises, so no edge sets both latches. Every pull-down of
* both runs through one EN device, so EN low clears them without a fight and
* ST is high in standby.
xen      enfoot  EN      VSS     VSS  sg13_lv_nmos w=0.8u  l=0.13u

xasn1    armedb  P2      as1     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xasn2    as1     P2DB    enfoot  VSS  sg13_lv_nmos w=0.3u  l=0.13u
xakn     armedb  armed   enfoot  VSS  sg13_lv_nmos w=0.15u l=0.13u
xakp     armedb  armed   VDD     VDD  sg13_lv_pmos w=0.15u l=1u     $ weak keeper, overridden on set
xacp     armedb  EN      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xain     armed   armedb  VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u
xaip     armed   armedb  VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u

xssn1    ST      P1B     ss1     VSS  sg13_lv_nmos w=0.8u  l=0.13u
xssn2    ss1     p3delay ss2     VSS  sg13_lv_nmos w=0.8u  l=0.13u
xssn3    ss2     armed   enfoot  VSS  sg13_lv_nmos w=0.8u  l=0.13u
xskn     ST      STB     enfoot  VSS  sg13_lv_nmos w=0.15u l=0.13u
xskp     ST      STB     VDD     VDD  sg13_lv_pmos w=0.15u l=1u     $ weak keeper, overridden on set
xscp     ST      EN      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.3u
xsin     STB     ST      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xsip     STB     ST      VDD     VDD  sg13_lv_pmos w=0.5u  l=0.3u

* These capacitors are for the simulator. At ngspice's default charge
* tolerance a latch node of a few fF is invisible to the step control, and a
* long step can land on the latch's other state. About 25 fF, with the line
* load on ST and STB, makes such a flip large enough for the step control to
* see at reltol=1e-4. They cost area and no active power.
xcab     armedb  VSS     cap_cmim w=4u l=4u
xca      armed   VSS     cap_cmim w=4u l=4u
xcst     ST      VSS     cap_cmim w=3u l=3u
xcstb    STB     VSS     cap_cmim w=3u l=3u
.ends phasegen
