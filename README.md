# monsil

monsil is a duty-cycled, ratiometric digitizer for a twin-NTC resistive bridge on IHP SG13G2. A PMOS header switches the bridge excitation on with EN, and a passive switched-capacitor first-order delta-sigma modulator converts the bridge's differential output into a one-bit stream. The one-bit DAC levels are the bridge's own top and bottom sense nodes, so the bitstream density depends only on the resistor ratio and no reference is needed. No node draws DC current except the bridge, and with EN low only leakage flows.

```
 VDD ─┬──────────────┬────────────────────┐
      │ header       │ phasegen           │ core
  EN ─┤ PMOS ──► BT ─┼─ CLK,EN → φ1 φ1' φ2 φ3 START ──► chanP ─┐
      │              │                    │  chanN ─┤ comparator ──► BS
      │   bridge (off chip): BT force, BTS and BB sense, INP, INN │   DAC enables ◄──┘
 VSS ─┴──────────────┴────────────────────┘
```

## 1 Set-up

The project needs `ngspice`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with `venv`, and the sign-off command `signoff`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

```
make setup conversion     # main job: the whole-circuit conversion bench at the typical corner
make setup test           # the unit tests that CI runs
```

`make conversion CORNER=slow` runs another corner, and `make bench BENCH=comparator` runs a block bench. CI runs `bash .ci/run`, which installs what it needs, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## 2 Results

Every figure below comes from the schematic, simulated with ngspice on the kit's models at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). The whole circuit does not yet finish a conversion run, so the specification's transfer, wake-up and power rows are not measured, and `signoff/pending` lists them with the reason.

The table below gives the whole-circuit figures that exist.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| standby current, worst of four EN drops (nA) | | | 39.6 | ≤ 50 | `make standby`, schematic |
| logic nodes at mid-rail in standby | | | 0 | 0 | `make standby`, schematic |
| whole-circuit conversion run, 248 cycles | does not finish | does not finish | does not finish | finishes | `signoff run` in CI, schematic |

The block benches give the figures below, each from `make bench BENCH=<block> CORNER=<corner>` on the schematic.

| Block | Figure | tt | slow | fast | Target |
|---|---|---|---|---|---|
| phasegen | non-overlap time, least (ns) | 11.7 | 19.8 | 7.9 | ≥ 5 |
| phasegen | φ1' delay t_d, rise / fall (ns) | 183 / 192 | 226 / 281 | 169 / 151 | 100 to 600 |
| phasegen | φ3 start after φ2 (ns) | 62 | 77 | 58 | ≥ 30 |
| phasegen | START fall after the clock fall of cycle 1 (ns) | 3.7 | 5.9 | 2.6 | near 0 |
| phasegen | active power (nW) | 326 | 228 | 552 | 250 at tt |
| phasegen | standby current (nA) | 2.9 | 0.8 | 20.9 | 20 at fast |
| comparator | offset at common mode 0.1 / 0.5 / 0.9 VDD (mV) | 0.007 / −0.002 / 0.008 | −0.016 / −0.023 / −0.016 | 0.028 / 0.021 / 0.042 | ≤ 2 systematic |
| comparator | resolve time (ns) | 9.9 | 15.1 | 8.1 | ≤ 50 at slow |
| comparator | kickback on C0 (mV) | 0.021 | 0.021 | 0.020 | ≤ 0.2 |
| comparator | active power (nW) | 58 | 34 | 107 | 120 at tt |
| comparator | standby current (nA) | 0.40 | 0.07 | 5.3 | 10 at fast |
| channel | filter pole p | 0.96635 | 0.96647 | 0.96623 | 30/31 less Cp |
| channel | top-plate parasitic Cp (fF) | 2.67 | 2.45 | 2.91 | ≤ 3 |
| channel | Cs top plate, lowest / highest (V) | 0.062 / 1.169 | 0.053 / 1.045 | 0.074 / 1.282 | within the rails ± 0.1 V |
| header | drop at the full bridge load (% of VDD) | 1.37 | 1.58 | 1.23 | ≤ 2 |
| header | standby leakage (nA) | 0.22 | 0.01 | 8.8 | 10 at fast |

The comparator's offset figures are with nominal models. Fixed-seed mismatch samples at tt put its offset beyond ±8 mV at some common mode, against a share of 9.6 mV for random and systematic offset together. The phase generator's power and standby current are over its own share of the budget, and the block total is still within the specification's limits where measured.

## 3 Files

The circuits are hand-written SPICE subcircuits on sg13_lv devices and cap_cmim, one block a file.

| File | Contents |
|---|---|
| spice/header.spice | bridge header PMOS and its enable driver |
| spice/phasegen.spice | clock gate, non-overlapping phases φ1, φ1', φ2, φ3 and START |
| spice/channel.spice | one filter channel: Cs, C0 and six transmission gates |
| spice/comparator.spice | dynamic latch, slave latches, DAC enables and bitstream buffer |
| spice/core.spice | both channels and the comparator, the block that will be drawn |
| spice/monsil.spice | analog top level |
| benches/*.sp | block benches and the whole-circuit conversion and standby benches |
| scripts/measure.py | figures of the conversion and standby benches |
| signoff/monsil.toml | sign-off configuration, which includes the locked limits |
| signoff/pending | every figure not yet met and every part not yet built |
| doc/ | review findings and design notes |
