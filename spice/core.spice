*-------------------------------------------------------------------------------
* core.spice   filter channels and comparator, the drawn core
*-------------------------------------------------------------------------------
.subckt core INP INN BTS BB VP VN P1 P1B P1D P1DB P2 P2B P2D P2DB P3 P3B ST STB
+ Y YB DH DL BS VDD VSS

*-------------------------------------------------------------------------------
* Filter channels
*-------------------------------------------------------------------------------
* chanN takes the complementary DAC level, so its enables are swapped
xchp  INP INN BTS BB VP P1 P1B P2 P2B P2D P2DB DH DHB DL DLB ST STB VDD VSS channel
xchn  INN INN BTS BB VN P1 P1B P2 P2B P2D P2DB DL DLB DH DHB ST STB VDD VSS channel

*-------------------------------------------------------------------------------
* Comparator
*-------------------------------------------------------------------------------
xcmp  VP VN P1 P1B P1D P1DB P3 P3B ST STB Y YB DH DHB DL DLB BS VDD VSS comparator

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
* phase and enable lines span both channels
xwp1   P1   VSS cparasitic c=8f
xwp1b  P1B  VSS cparasitic c=8f
xwp2   P2   VSS cparasitic c=8f
xwp2b  P2B  VSS cparasitic c=8f
xwp2d  P2D  VSS cparasitic c=8f
xwp2db P2DB VSS cparasitic c=8f
xwp1d  P1D  VSS cparasitic c=6f
xwp1db P1DB VSS cparasitic c=6f
xwp3   P3   VSS cparasitic c=4f
xwp3b  P3B  VSS cparasitic c=4f
xwst   ST   VSS cparasitic c=6f
xwstb  STB  VSS cparasitic c=6f
xwdh   DH   VSS cparasitic c=6f
xwdhb  DHB  VSS cparasitic c=6f
xwdl   DL   VSS cparasitic c=6f
xwdlb  DLB  VSS cparasitic c=6f

* filter outputs run from the capacitor array to the comparator
xwvp   VP   VSS cparasitic c=2f
xwvn   VN   VSS cparasitic c=2f
.ends core
