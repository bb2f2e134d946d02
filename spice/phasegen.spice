*-------------------------------------------------------------------------------
* phasegen.spice   non-overlapping clock phases for the modulator
*-------------------------------------------------------------------------------
.subckt phasegen CLK EN P1 P1B P1D P1DB P2 P2B P3 P3B ST STB VDD VSS

* Logic NMOS use the shortest channel, which leaks least in this process, and
* logic PMOS use 0.3 um.

*-------------------------------------------------------------------------------
* Clock input
*-------------------------------------------------------------------------------
* held high while EN is low, so that only the CLK pin moves in standby
xckn1    clock_b      CLK          ck_s1      VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xckn2    ck_s1        EN           VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xckp1    clock_b      CLK          VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xckp2    clock_b      EN           VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u

*-------------------------------------------------------------------------------
* Enable latches
*-------------------------------------------------------------------------------
* enable, open while CLK is low, cleared at once by EN low
xenn1    enable_b     EN           en_s1      VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xenn2    en_s1        clock_b      VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xenn3    en_s1        enable       VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xenp1    enable_b     EN           VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xenp2    enable_b     clock_b      en_s2      VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xenp3    en_s2        enable       VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xenn4    enable       enable_b     VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xenp4    enable       enable_b     VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u    $ drives the fall starve

* armed, set at the first CLK fall that finds P1D high, so that no phase 2
* comes before cycle 0
xarn1    armed_b      enable       ar_s1      VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xarn2    ar_s1        clock_b      ar_s2      VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xarn3    ar_s2        P1D          VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xarn4    ar_s1        armed        VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xarp1    armed_b      enable       VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xarp2    armed_b      armed        ar_s3      VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xarp3    ar_s3        clock_b      VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xarp4    ar_s3        P1D          VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xarn5    armed        armed_b      VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xarp5    armed        armed_b      VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u

*-------------------------------------------------------------------------------
* Phase 1
*-------------------------------------------------------------------------------
xp1n1    P1B          CLK          p1_s1      VSS  sg13_lv_nmos  w=0.45u  l=0.13u
xp1n2    p1_s1        enable       p1_s2      VSS  sg13_lv_nmos  w=0.45u  l=0.13u
xp1n3    p1_s2        p2_clear     VSS        VSS  sg13_lv_nmos  w=0.45u  l=0.13u
xp1p1    P1B          CLK          VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xp1p2    P1B          enable       VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xp1p3    P1B          p2_clear     VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xp1n4    P1           P1B          VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xp1p4    P1           P1B          VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u

* non-overlap wait after P2 falls
xw2n     p2_clear     P2           VSS        VSS  sg13_lv_nmos  w=0.15u  l=0.13u
xw2p     p2_clear     P2           VDD        VDD  sg13_lv_pmos  w=0.15u  l=4u      $ t_nov
xw2c     p2_clear     VSS          cap_cmim        w=3u     l=3u

*-------------------------------------------------------------------------------
* Phase 1 delayed
*-------------------------------------------------------------------------------
* One ramp serves both edges. It discharges through a starved NMOS while phase
* 1 is high and charges through a starved PMOS while it is low, so it rests high
* in standby. The NMOS starve takes its gate from enable, because its large gate
* would leak tens of nA at the fast corner in standby.
xdlp1    ramp_s1      VSS          VDD        VDD  sg13_lv_pmos  w=0.15u  l=30u     $ fall starve
xdlp2    ramp         P1           ramp_s1    VDD  sg13_lv_pmos  w=0.15u  l=0.3u
xdln2    ramp         P1           ramp_s2    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
xdln1    ramp_s2      enable       VSS        VSS  sg13_lv_nmos  w=0.15u  l=100u    $ rise starve
xdlc     ramp         VSS          cap_cmim        w=6u     l=6u

* long-channel sense inverters, one near mid-supply for P1D and one high for P3
xdsn     ramp_b       ramp         VSS        VSS  sg13_lv_nmos  w=0.15u  l=10u
xdsp     ramp_b       ramp         VDD        VDD  sg13_lv_pmos  w=0.15u  l=3u
xdhn     ramp_high_b  ramp         VSS        VSS  sg13_lv_nmos  w=0.15u  l=10u
xdhp     ramp_high_b  ramp         VDD        VDD  sg13_lv_pmos  w=0.15u  l=0.5u

xdrn1    P1DB         ramp_b       VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xdrp1    P1DB         ramp_b       VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u
xdrn2    P1D          P1DB         VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xdrp2    P1D          P1DB         VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u

* non-overlap wait after P1D falls
xw1n     p1d_clear    P1D          VSS        VSS  sg13_lv_nmos  w=0.15u  l=0.13u
xw1p     p1d_clear    P1D          VDD        VDD  sg13_lv_pmos  w=0.15u  l=4u      $ t_nov
xw1c     p1d_clear    VSS          cap_cmim        w=3u     l=3u

*-------------------------------------------------------------------------------
* Phase 2
*-------------------------------------------------------------------------------
xp2n1    P2B          armed        p2_s1      VSS  sg13_lv_nmos  w=0.45u  l=0.13u
xp2n2    p2_s1        p1d_clear    p2_s2      VSS  sg13_lv_nmos  w=0.45u  l=0.13u
xp2n3    p2_s2        clock_b      VSS        VSS  sg13_lv_nmos  w=0.45u  l=0.13u
xp2p1    P2B          armed        VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xp2p2    P2B          p1d_clear    VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xp2p3    P2B          clock_b      VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xp2n5    P2           P2B          VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xp2p5    P2           P2B          VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u

*-------------------------------------------------------------------------------
* Phase 3
*-------------------------------------------------------------------------------
* P3 waits for the ramp to pass the high sense threshold, well after P1D has
* fallen, and CLK ends it directly, ahead of P2.
xp3n1    P3           CLK          VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xp3n2    P3           ramp_high_b  VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xp3n3    P3           P2B          VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xp3p1    p3_s1        CLK          VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u
xp3p2    p3_s2        ramp_high_b  p3_s1      VDD  sg13_lv_pmos  w=0.6u   l=0.3u
xp3p3    P3           P2B          p3_s2      VDD  sg13_lv_pmos  w=0.6u   l=0.3u
xp3n4    P3B          P3           VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xp3p4    P3B          P3           VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u

*-------------------------------------------------------------------------------
* Start
*-------------------------------------------------------------------------------
* second, set at the CLK rise of cycle 1
xsen1    second_b     armed        se_s1      VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xsen2    se_s1        CLK          VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xsen3    se_s1        second       VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xsep1    second_b     armed        VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xsep2    second_b     CLK          se_s2      VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xsep3    se_s2        second       VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xsen4    second       second_b     VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xsep4    second       second_b     VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u

* START, set by EN and held by CLK once cycle 1 has begun
xstn1    STB          EN           st_s1      VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xstn2    st_s1        second_b     VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xstn3    st_s1        ST           st_s2      VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xstn4    st_s2        CLK          VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xstp1    STB          EN           VDD        VDD  sg13_lv_pmos  w=0.3u   l=0.3u
xstp2    STB          second_b     st_s3      VDD  sg13_lv_pmos  w=0.6u   l=0.3u
xstp3    st_s3        ST           VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u
xstp4    st_s3        CLK          VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u
xstn6    ST           STB          VSS        VSS  sg13_lv_nmos  w=0.3u   l=0.13u
xstp6    ST           STB          VDD        VDD  sg13_lv_pmos  w=0.6u   l=0.3u

*-------------------------------------------------------------------------------
* Wire loads
*-------------------------------------------------------------------------------
* estimated, until the block is drawn
xwire1   clock_b      VSS          cparasitic      c=1.5f
xwire2   enable       VSS          cparasitic      c=1f
xwire3   enable_b     VSS          cparasitic      c=1f
xwire4   armed        VSS          cparasitic      c=0.5f
xwire5   second       VSS          cparasitic      c=0.5f
xwire6   ramp_b       VSS          cparasitic      c=0.5f
xwire7   ramp_high_b  VSS          cparasitic      c=0.5f

.ends phasegen
