*-------------------------------------------------------------------------------
* channel.spice   passive switched-capacitor filter channel
*-------------------------------------------------------------------------------
.subckt channel IN X BTS BB V P1 P1B P2 P2B P2D P2DB DH DHB DL DLB ST STB VDD VSS

*-------------------------------------------------------------------------------
* Top-plate switches
*-------------------------------------------------------------------------------
* Two fingers put the shared drain on top. Width is held down by Cp, which must
* stay below 3 fF with the wire, and S1 still has about twelve times the
* conductance of S3 and S4, so the top plate stays inside the rails while the
* bottom plate steps to a DAC level.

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
* channels cost little and slow the bottom-plate step.

* S3 bottom to BTS
xs3n  bot   DH    BTS   VSS   sg13_lv_nmos w=0.15u l=0.5u
xs3p  bot   DHB   BTS   VDD   sg13_lv_pmos w=0.3u  l=0.5u

* S4 bottom to BB
xs4n  bot   DL    BB    VSS   sg13_lv_nmos w=0.15u l=0.5u
xs4p  bot   DLB   BB    VDD   sg13_lv_pmos w=0.3u  l=0.5u

* S5 bottom to IN on phi2'. Long and narrow, so the bottom plate returns to
* IN slowly enough for S2 to hold the top plate inside the rails.
xs5n  bot   P2D   IN    VSS   sg13_lv_nmos w=0.15u l=0.5u
xs5p  bot   P2DB  IN    VDD   sg13_lv_pmos w=0.3u  l=0.5u

*-------------------------------------------------------------------------------
* Start switch
*-------------------------------------------------------------------------------
* START is high in standby, so the NMOS gate is kept at minimum area against
* tunnelling. It still presets C0 within a few tens of ns.
xs6n  V     ST    X     VSS   sg13_lv_nmos w=0.3u  l=0.13u
xs6p  V     STB   X     VDD   sg13_lv_pmos w=0.3u  l=0.13u

*-------------------------------------------------------------------------------
* Capacitors
*-------------------------------------------------------------------------------
* Cs is one unit and C0 is 30 units of the same cell, so the ratio holds across
* capacitor corners.
xcs   top   bot   cap_cmim w=6.27u l=6.27u
xc0   V     VSS   cap_cmim w=6.27u l=6.27u m=30
.ends channel
