# monsil

monsil is a duty-cycled, ratiometric digitizer for a twin-NTC resistive bridge on IHP SG13G2. A PMOS header switches the bridge excitation on with EN, and a passive switched-capacitor first-order delta-sigma modulator converts the bridge's differential output into a one-bit stream. The one-bit DAC levels are the bridge's own top and bottom sense nodes, so the bitstream density depends only on the resistor ratio and no reference is needed. No node draws DC current except the bridge, and with EN low only leakage flows.

```
 VDD ─┬──────────────┬────────────────────┐
      │ header       │ phasegen           │ core
  EN ─┤ PMOS ──► BT ─┼─ CLK,EN → φ1 φ1' φ2 φ2' φ3 START ──► chanP ─┐
      │              │                    │  chanN ─┤ comparator ──► BS
      │   bridge (off chip): BT force, BTS and BB sense, INP, INN │   DAC enables ◄──┘
 VSS ─┴──────────────┴────────────────────┘
```

## 1 Results

The figures below come from ngspice 45 on the kit's models at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). The whole-circuit figures simulate the core from its drawn and extracted layout (`make layout`, extracted by `signoff`), with the header and the phase generator as schematics. They come from `signoff run signoff/monsil.toml` in CI on 21 December (commit e562412). signoff's own table calls these rows "on the schematic", because the header and the phase generator have no layout; the core in them is the extracted netlist. A conversion run covers 248 cycles from EN rising, and the 16 mismatch samples of `transfer_error_mismatch` (all 0 % of span at tt and r = 0) are left out of the table.

The table below gives the figures of the specification's rows and of the conversion bench, each from the extracted core.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| transfer error at r = −0.8 (% of span) | +1.0 | +1.0 | +1.0 | ±2 |
| transfer error at r = 0 (% of span) | 0 | 0 | 0 | ±2, and ±0.75 at tt |
| transfer error at r = +0.8 (% of span) | −1.0 | −1.0 | −1.0 | ±2 |
| transfer error at r = +0.8 with 1 kΩ force line (% of span) | −1.0 | | | ±2 |
| core alone at r = +0.8, phases from the bench (% of span) | −1.0 | −1.0 | −1.0 | ±2 |
| wake-up, worst of three ratios (cycles) | 3 | 0 | 3 | ≤ 48 |
| active power at r = 0 (nW) | 602 | 466 | 879 | ≤ 1000 at tt (500 stretch) |
| standby current, worst of four EN drops (nA) | | | 34.5 | ≤ 50 |
| nodes at mid-rail in standby | | | 0 | 0 |
| decisions forced by START | 2 | 2 | 2 | 2 |
| unsettled select at a phi1' fall | 0 | 0 | 0 | 0 |
| Cs top plate beyond the rails, worst of three ratios (mV) | 0 | 0 | 0 | ≤ 100 |
| DAC enables both high, or a second rise | 0 | 0 | 0 | 0 |
| loop pole less channel pole, r = −0.8 | +0.0003 | +0.0003 | +0.0001 | ±0.003 |
| loop pole less channel pole, r = +0.8 | +0.0004 | +0.0003 | +0.0006 | ±0.003 |
| comparator offset, mean and 3σ of 15 of 16 samples, 0.1 / 0.5 / 0.9 of VDD (mV) | | −0.5 ± 5.0 / −0.1 ± 4.8 / +1.2 ± 13.1 | | ±9.6 |
| CPU of one conversion run at r = 0 in CI, eight runs on eight cores and other work on the machine (s) | 1144 | 1201 | 1117 | |

Every conversion run finishes at every corner and ratio. The comparator is drawn mirror-symmetric, and with it the conversion runs at r = −0.8 read the same +1.0 % of span as the schematic core did (design notes, Section 6.3), and its latch feet are stacked against leakage in standby (Section 6.4). The comparator's random offset at 0.9 of VDD is open (Section 5.10), and one of the 16 mismatch samples of the comparator bench stops with "timestep too small", so none of its three offset rows has a figure in CI (Section 5.11). In that CI run `signoff/monsil.toml` ended SIGNOFF FAIL for that reason alone, and the three rows now stand in `signoff/pending`.

The drawn core alone signs off (SIGNOFF PASS for `signoff/core.toml` in the same CI run): DRC and LVS pass, the planted layout fault is caught by LVS, and the core bench meets its row on the extracted netlist at every corner. It takes 15211 µm² and 3.85 fF of wiring on each Cs top plate. A picture is in `doc/core_layout.png`. The runs at the crossing corners and under mismatch at full scale are in `doc/verification.rst`.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its reason and figure. The model, the decimator and its flow are not built yet.

## 2 Set-up

The project needs `ngspice`, KLayout with its Python module, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with `venv`, and the sign-off command `signoff`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

```
make setup conversion     # main job: the whole-circuit conversion bench at tt and r = 0
make setup test           # the unit tests that CI runs
```

`make conversion CORNER=slow RATIO=-0.8` runs another corner and ratio, `make standby` runs the standby bench at the fast corner, and `make bench BENCH=comparator CORNER=fast` runs a block bench. `make layout` draws the core into `build/layout/core.gds` and renders `doc/core_layout.png`; the conversion and standby benches simulate the core from that layout, so they need it. Two targets run outside CI: `make fullscale` (conversion at r = −0.8 and +0.8, 16 mismatch samples each at the slow corner) and `make crossings` (each block bench at the three crossing corners of `verify/crossings.toml`). CI runs `bash .ci/run`, which installs what it needs, runs `make test`, draws the core, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## 3 Use

EN must rise while CLK is low. The clock gate is folded into the phi1 and phi2 gates, so an EN that rises during a high clock half starts phi1 with a short first half. START forces the decisions of cycles 0 and 1 to 1, and the first free decision is that of cycle 2. With EN low the clock is held, phi2 and phi2' stay high so that every capacitor plate rests on a driven node, START is high and the select is forced to 1.

## 4 Files

The circuits are hand-written SPICE subcircuits on sg13_lv devices and cap_cmim, one block a file.

| File | Contents |
|---|---|
| spice/header.spice | bridge header PMOS and its enable driver |
| spice/phasegen.spice | non-overlapping phases φ1, φ1', φ2, φ2', the comparator's evaluation window φ3, and START |
| spice/channel.spice | one filter channel: Cs, C0 and six transmission gates |
| spice/comparator.spice | complementary integrating preamplifiers, latch, slave latch, DAC steering and bitstream buffer |
| spice/core.spice | both channels and the comparator, the drawn block |
| spice/monsil.spice | analog top level |
| layout/core.py | the drawn core, from the kit's PCells (`make layout`) |
| layout/plot.py | renders the drawn core to doc/core_layout.png |
| benches/*.sp | block benches, the core bench and the whole-circuit conversion and standby benches; channel_fixture.sp holds the channel bench's phases and the channel pair that the conversion bench reruns for its pole |
| scripts/measure.py | figures of the conversion, core and standby benches |
| signoff/monsil.toml | sign-off configuration of the digitizer, which includes the locked limits |
| signoff/core.toml | sign-off configuration of the drawn core alone |
| signoff/pending | every figure not yet met and every part not yet built |
| verify/crossings.toml | block benches at the crossing corners, outside CI |
| doc/ | review findings, design notes, verification runs outside CI and the picture of the drawn core |
