*-------------------------------------------------------------------------------
* header.spice   PMOS header for the bridge excitation
*-------------------------------------------------------------------------------
.subckt header EN BT VDD VSS

*-------------------------------------------------------------------------------
* Enable driver
*-------------------------------------------------------------------------------
* The PMOS is on in standby and its gate tunnelling current scales with area,
* so it is kept minimum. The NMOS is off in standby and gets L = 0.3u.
xdrvp gate EN   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrvn gate EN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.3u  ng=1

*-------------------------------------------------------------------------------
* Header switch
*-------------------------------------------------------------------------------
* L = 0.3u cuts the off current at ff, 70 C to about 0.23 nA/um, a ninth of the
* minimum length. W = 30u then gives about 180 ohm at ss, 1.08 V, 0 C, which is
* a drop of 1.6 % of VDD at 97 uA, and about 7 nA of standby leakage.
xsw   BT   gate VDD  VDD  sg13_lv_pmos w=30u  l=0.3u ng=6

.ends header
