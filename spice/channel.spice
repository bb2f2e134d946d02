*-------------------------------------------------------------------------------
* channel.spice   passive switched-capacitor filter channel
*-------------------------------------------------------------------------------
.subckt channel IN X BTS BB V P1 P1B P2 P2B DH DHB DL DLB ST STB VDD VSS

*-------------------------------------------------------------------------------
* Top-plate switches
*-------------------------------------------------------------------------------
* Two fingers put the shared drain on top. Width is held down by Cp, which must
* stay below 3 fF with the wire, so these gates are only a few times stronger
* than the bottom-plate switches.

* S1 top to X
xs1n  top   P1    X     VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=2
xs1p  top   P1B   X     VDD   sg13_lv_pmos w=0.8u  l=0.13u ng=2

* S2 top to V
xs2n  top   P2    V     VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=2
xs2p  top   P2B   V     VDD   sg13_lv_pmos w=0.8u  l=0.13u ng=2

*-------------------------------------------------------------------------------
* Bottom-plate switches
*-------------------------------------------------------------------------------
* S3 and S4 only ever settle at a rail, where one device is fully on, so long
* channels cost little. They limit the current that the bottom-plate step drives
* through S1 and so hold the top plate inside the rails.

* S3 bottom to BTS
xs3n  bot   DH    BTS   VSS   sg13_lv_nmos w=0.15u l=0.5u  ng=1
xs3p  bot   DHB   BTS   VDD   sg13_lv_pmos w=0.3u  l=0.5u  ng=1

* S4 bottom to BB
xs4n  bot   DL    BB    VSS   sg13_lv_nmos w=0.15u l=0.5u  ng=1
xs4p  bot   DLB   BB    VDD   sg13_lv_pmos w=0.3u  l=0.5u  ng=1

* S5 bottom to IN, sized for settling at mid-rail
xs5n  bot   p2n   IN    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xs5p  bot   p2p   IN    VDD   sg13_lv_pmos w=0.3u  l=0.13u ng=1

*-------------------------------------------------------------------------------
* S5 gate drivers
*-------------------------------------------------------------------------------
* S5 is driven through its own inverters. It closes a few ns after S2, with a
* slow edge, so that the return of the bottom plate to IN cannot push the top
* plate past a rail, and it opens after S2, so that its charge lands on a driven
* plate. The long devices that set the slow edge are gated by the phase itself,
* because an always-on long device would tunnel through its gate in standby.

* NMOS gate, rises slowly
xp2nu p2n   P2B   VDD   VDD   sg13_lv_pmos w=0.15u l=4u    ng=1
xp2nd p2n   P2B   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1
xp2nc VSS   p2n   VSS   VSS   sg13_lv_nmos w=0.5u  l=0.5u  ng=1

* PMOS gate, falls slowly
xp2pu p2p   P2    VDD   VDD   sg13_lv_pmos w=0.3u  l=0.13u ng=1
xp2pd p2p   P2    VSS   VSS   sg13_lv_nmos w=0.15u l=4u    ng=1
xp2pc VDD   p2p   VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u  ng=1

*-------------------------------------------------------------------------------
* Start switch
*-------------------------------------------------------------------------------
* L = 0.5u keeps the off leakage onto V low and still presets C0 well inside START.
xs6n  V     ST    X     VSS   sg13_lv_nmos w=1u    l=0.5u  ng=1
xs6p  V     STB   X     VDD   sg13_lv_pmos w=1u    l=0.5u  ng=1

*-------------------------------------------------------------------------------
* Capacitors
*-------------------------------------------------------------------------------
* Cs is one unit and C0 is 30 units of the same cell, so the ratio holds across
* capacitor corners.
xcs   top   bot   cap_cmim w=6.27u l=6.27u
xc0u01 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u02 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u03 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u04 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u05 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u06 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u07 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u08 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u09 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u10 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u11 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u12 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u13 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u14 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u15 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u16 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u17 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u18 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u19 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u20 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u21 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u22 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u23 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u24 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u25 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u26 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u27 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u28 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u29 V    VSS  cap_cmim w=6.27u l=6.27u
xc0u30 V    VSS  cap_cmim w=6.27u l=6.27u

*-------------------------------------------------------------------------------
* Wire loads
*-------------------------------------------------------------------------------
xwtop top   VSS   cparasitic c=1f
xwv   V     VSS   cparasitic c=3f

.ends channel
