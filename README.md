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

RESULTS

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
