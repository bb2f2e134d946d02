*-------------------------------------------------------------------------------
* core.spice   filter channels and comparator, the drawn core
*-------------------------------------------------------------------------------
.subckt core INP INN BTS BB VP VN P1 P1B P1D P1DB P2 P2B P3 P3B ST STB EN
+ Y YB DH DL BS VDD VSS

*-------------------------------------------------------------------------------
* Filter channels
*-------------------------------------------------------------------------------
* chanN takes the complementary DAC level, so its enables are swapped
xchp  INP INN BTS BB VP P1 P1B P2 P2B DH DHB DL DLB ST STB VDD VSS channel
xchn  INN INN BTS BB VN P1 P1B P2 P2B DL DLB DH DHB ST STB VDD VSS channel

*-------------------------------------------------------------------------------
* Comparator
*-------------------------------------------------------------------------------
xcmp  VP VN P1 P1B P1D P1DB P3 P3B ST EN Y YB DH DHB DL DLB BS VDD VSS comparator

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
* phase and enable lines span both channels
xwp1   P1   VSS cparasitic c=8f
xwp1b  P1B  VSS cparasitic c=8f
xwp2   P2   VSS cparasitic c=8f
xwp2b  P2B  VSS cparasitic c=8f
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
