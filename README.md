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

Every figure below comes from the schematic, simulated with ngspice 45 on the kit's models at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). They come from the conversion and standby benches as `signoff run signoff/monsil.toml` runs them in CI, and `make conversion CORNER=tt RATIO=0.0` gives the same figures from the same deck. A conversion run covers 248 cycles from EN rising. The 16 mismatch samples of the row `transfer_error_mismatch` are run only in CI, and the table leaves them out.

The table below gives the figures of the specification's rows and of the conversion bench. A dash means that the run stopped with "timestep too small" before cycle 248 (design notes, Section 1.2).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| transfer error at r = −0.8 (% of span) | – | – | +2.5 | ±2 |
| transfer error at r = 0 (% of span) | 0 | 0 | 0 | ±2, and ±0.75 at tt |
| transfer error at r = +0.8 (% of span) | – | −1.0 | −1.0 | ±2 |
| transfer error at r = +0.8 with 1 kΩ force line (% of span) | −1.0 | | | ±2 |
| wake-up, every run that finished (cycles) | 0 | 0 | 0 | ≤ 48 |
| active power at r = 0 (nW) | 512 | 420 | 685 | ≤ 1000 at tt (500 stretch) |
| standby current, worst of four EN drops (nA) | | | 29.9 | ≤ 50 |
| nodes at mid-rail in standby | | | 0 | 0 |
| decisions forced by START at r = 0 | 2 | 2 | 2 | 2 |
| unsettled select at a phi1' fall, r = 0 | 0 | 0 | 0 | 0 |
| Cs top plate beyond the rails, worst finished run (mV) | 0 | 455 (r = +0.8) | 9.5 (r = +0.8) | ≤ 100 |
| DAC enables both high, or a second rise, finished runs | 0 | 0 | 0 | 0 |
| fitted filter pole at r = 0 (30/31 less Cp) | 0.9657 | 0.9664 | 0.9606 | |
| CPU of one conversion run at r = 0 (s) | 1468 | 1459 | 1447 | |

The fast corner's error at r = −0.8 comes from the gate current of the comparator's NMOS input devices, which leaks C0 (pole 0.933 in that run). The Cs top plate at slow and r = +0.8 leaves the rails in 12 cycles, and the select is still moving at 24 phi1' falls in that run. Both are open, as are the stops.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its reason and figure. The model, the decimator, its flow and the drawn core are not built yet.

## 2 Set-up

The project needs `ngspice`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with `venv`, and the sign-off command `signoff`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

```
make setup conversion     # main job: the whole-circuit conversion bench at tt and r = 0
make setup test           # the unit tests that CI runs
```

`make conversion CORNER=slow RATIO=-0.8` runs another corner and ratio, `make standby` runs the standby bench at the fast corner, and `make bench BENCH=comparator CORNER=fast` runs a block bench. CI runs `bash .ci/run`, which installs what it needs, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## 3 Use

EN must rise while CLK is low. The clock gate is a plain NAND of CLK and EN, so an EN that rises during a high clock half starts phi1 with a short first half. START forces the decisions of cycles 0 and 1 to 1, and the first free decision is that of cycle 2. With EN low the clock is held, phi2 and phi2' stay high so that every capacitor plate rests on a driven node, START is high and the select is forced to 1.

## 4 Files

The circuits are hand-written SPICE subcircuits on sg13_lv devices and cap_cmim, one block a file.

| File | Contents |
|---|---|
| spice/header.spice | bridge header PMOS and its enable driver |
| spice/phasegen.spice | clock gate, non-overlapping phases φ1, φ1', φ2, φ2', φ3 and START |
| spice/channel.spice | one filter channel: Cs, C0 and six transmission gates |
| spice/comparator.spice | two dynamic latches, slave latch, DAC steering and bitstream buffer |
| spice/core.spice | both channels and the comparator, the block that will be drawn |
| spice/monsil.spice | analog top level |
| benches/*.sp | block benches and the whole-circuit conversion and standby benches |
| scripts/measure.py | figures of the conversion and standby benches |
| signoff/monsil.toml | sign-off configuration, which includes the locked limits |
| signoff/pending | every figure not yet met and every part not yet built |
| doc/ | review findings and design notes |
