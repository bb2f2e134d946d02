*-------------------------------------------------------------------------------
* monsil.spice   ratiometric bridge digitizer, analog top level
*-------------------------------------------------------------------------------
.subckt monsil VDD VSS CLK EN BT BTS BB INP INN BS

xhdr   EN BT VDD VSS header
xpg    CLK EN P1 P1B P1D P1DB P2 P2B P2D P2DB P3 P3B ST STB VDD VSS phasegen
xcore  INP INN BTS BB VP VN P1 P1B P1D P1DB P2 P2B P2D P2DB P3 P3B ST STB Y YB DH DL BS
+      VDD VSS core

* estimated wire loads of the clock and enable routes
xwclk  CLK VSS cparasitic c=20f
xwen   EN  VSS cparasitic c=20f
.ends monsil
