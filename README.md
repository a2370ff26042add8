# vref

vref is a curvature-corrected bandgap reference hard macro in IHP SG13G2. It
is the master reference of a 3.3 V optical-link transceiver, whose
laser-driver bias DACs and loss-of-signal thresholds depend on its matching
and drift. It runs from 3.0 to 3.6 V over -40 to 125 C, drives 10 pF, and is
trimmed once at 27 C by five static pins. Its output is the zero-drift
voltage VR0 of the kit's npn13G2, 1.06385 V at the typical corner, which the
fit of the bench vbe_fit gives (the card's lower SiGe gap puts it well below
the textbook 1.2 V).

All blocks are built as transistors from the kit's devices (npn13G2,
sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim), and every block is drawn
by its own script from the kit's PCells. Each block's configuration checks
it in DRC and LVS and simulates the whole circuit with that block
extracted. The rows of the whole circuit simulate every drawn block
extracted but the start-up block, which stays on its schematic there
(section 2). The blocks are not yet
assembled into the placed macro.

## 1 Block diagram

The Brokaw core sets VREF = (1 + Ra/Rb) VB. The op-amp closes the core loop,
the trim ladder sets the collector-current ratio and so only the PTAT term,
and the curvature branch adds (R2/R3) VT ln(T/T0) to VB. The op-amp's
Miller capacitor returns to its first stage through a common gate held from
ground, so the supply does not couple into VREF through it, and a headroom
limiter turns the second stage off while the core lacks headroom at low VDD
or while VREF is still low, which keeps VREF from overshooting during
power-up and after most supply dips. A current limit in the
second stage's source keeps it from driving VREF up while the core's error
lags a fast supply edge. A brown-out reset in the start-up block holds the
macro in its power-up state below about 2 V of supply and for 2 to 5 us
after the supply is back, so every return from a deep dip restarts as a
fresh power-up, and the output READY tells the chip when VREF regulates.

```
            VDD
   ┌─────────┼────────────┬─────────────┬──────────────┬────────────┐
 vref_bias  vref_startup  vref_trim     vref_core      vref_curv    vref_opamp
 (Q3 PTAT,  (injects      (32-tap rppd  (Q1 64 x Nx=1, (Qc 64,      (two-stage,
  VCAS,      while VREF    ladder,      Q2 128 x Nx=4, Iconst OTA,  current-
  nbias)     < 0.86-0.9 V) hv switch    cascodes,      ec mirror,   buffer Cc,
   │          │            tree) ─ g1 ─ input pair) ─  R3 to E)   limiter)
   │          │                 │       │ d1 d2 ───────────────────── ┘
   │          │               TRIM4:0   │                 │          │
   └──────────┴─────────────────────────┴──── VREF ───────┴──────────┘ ── 10 pF
                                              │
                                             Ra ── VB ── Rb ── VSS
```

The blocks are one file each under `spice/`, with their ports as follows.

| Cell | Contents | Ports |
|---|---|---|
| vref_core | Q1, Q2, Q3 (generated array), cascodes, R1, R2, R5, RL1, RL2, Ra, Rb and Rt as chains of unit rppd segments, op-amp input pair; drawn | vdd vss vref vb e vcas t0 c1 g1 tail d1 d2 vt q3c |
| vref_pair | op-amp input pair, instanced in the core | g1 g2 tail d1 d2 vss |
| vref_opamp | tail, load mirror, second stage with its current limit, current-buffer compensation (18 pF and 4 pF) with its bias clamped to VREF, headroom limiter gated by VREF | vdd vss tail d1 d2 out nbias q3c hold |
| vref_trim | graded 31-segment ladder, 5-level switch tree, bit buffers | vdd vss t0 c1 g1 trim0 trim1 trim2 trim3 trim4 |
| vref_curv | Qc, R3, R4, Iconst OTA and follower, ec mirror | vdd vss vref vb e vcas vt nbias ota_out fgate |
| vref_bias | mirror of Q3's PTAT current, nbias, rhigh trickle, VCAS replica | vdd vss vref vcas q3c nbias |
| vref_startup | self-biased start-up, brown-out reset (npn13G2 bandgap comparator, rppd and MIM stretch), READY logic | vdd vss vref d1 hold ready |
| vref_loop | every block wired, both loops open at a port pair | vdd vss amp_out vref ota_out fgate trim0..trim4 ready |
| vref_top | the macro | VDD VSS VREF TRIM0..TRIM4 READY |

The macro's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| VREF | output | reference, 10 pF load |
| TRIM4..TRIM0 | input | trim code, static, 3.3 V levels; code 16 (TRIM4 high) is mid code |
| READY | output | high (VDD level) while VREF regulates; low during the brown-out reset, the start-up, headroom limiting, a fast supply drop, M6 held off by the loop and the settling delay after them; drives 50 fF |

## 2 Results

The datasheet (`doc/datasheet.rst`) gives every row of the specification and
of the project with its limit, typical and worst value, the pins, the
operating conditions, the fit, the trim, the area and the model. The
figures below are from the `signoff run` on each configuration that
`.ci/run` made on a clean clone of commit d848286 with an empty HOME, at the
three locked corners (typ: tt, 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C, wcs
passives and npn; fast_hot: ff, 3.6 V, 125 C, bcs), with 40 fixed-seed
mismatch samples per corner where a row names samples. The whole circuit's
rows (signoff/vref.toml) simulate every drawn block extracted from its
layout (capacitance only), with estimated wire loads between blocks, except
the start-up block, which stays on its schematic there: with it extracted,
a restart at slow_cold came too late and a fast dip overshot (design
failures, note 39, and the pending list). The
sign-off therefore writes "on the schematic" for those figures. Each
block's own configuration simulates the whole circuit with that block
extracted.

The rows of the specification are summarised below.

| Row | Limit | Worst | Unit | Worst at | Status | Figure from |
|---|---|---|---|---|---|---|
| VREF at mid code against VR0, typical corner | at least -1.5, at most 1.5 | 0.16515 | % | typ | met on the schematic | extracted blocks, start-up block on its schematic |
| VREF at mid code against VR0, every corner | at least -1.5, at most 1.5 | 0.57368 | % | slow_cold | met on the schematic | extracted blocks, start-up block on its schematic |
| Temperature coefficient after trim, box method, -40 to 125 C | at most 40 | 15.103 | ppm/C | slow_cold sample 1 | met on the schematic | extracted blocks, start-up block on its schematic |
| VREF at 27 C after trim against the typical VR0 | at least -0.3, at most 0.3 | 0.0742 | % | fast_hot sample 30 | met on the schematic | extracted blocks, start-up block on its schematic |
| VREF at 27 C before trim, sigma over mean (3 sigma within 1.5 %) | at most 0.005 | 0.0029776 |  | fast_hot, sigma/mean of 40 samples | met on the schematic | extracted blocks, start-up block on its schematic |
| Temperature coefficient after trim at typical, stretch | at most 15 | 11.14 | ppm/C | typ sample 30 | met on the schematic (stretch) | extracted blocks, start-up block on its schematic |
| PSRR at 1 kHz | at least 45 | 79.337 | dB | fast_hot | met on the schematic | extracted blocks, start-up block on its schematic |
| Supply current | at most 80 | 57.577 | uA | typ | met on the schematic | extracted blocks, start-up block on its schematic |
| VREF error 20 us after a 10 us supply ramp from 0 V | at most 1 | 0.04676 | % | slow_cold | met on the schematic | extracted blocks, start-up block on its schematic |
| Worst final VREF error over the start-up cases, no second operating point | at most 1 | 1.2981e-05 | % | slow_cold | met on the schematic | extracted blocks, start-up block on its schematic |
| Loop phase margin with a 10 pF load | at least 50 | 61.372 | deg | fast_hot | met on the schematic | extracted blocks, start-up block on its schematic |
| Phase margin of the curvature branch's current loop | at least 50 | 82.131 | deg | fast_hot | met on the schematic | extracted blocks, start-up block on its schematic |
| Model against transistors, VREF at mid code from -40 to 125 C | at most 1 | 0.3121 | mV | fast_hot | met on the schematic | model against the transistors |
| Effective temperature exponent of the saturation current, m' | no limit | 4.1894 |  | typ | measured (stretch) | block run |
| Temperature exponent of the collector current, n | no limit | 0.99713 |  | typ | measured (stretch) | block run |
| Zero-drift target VR0 = VG(0) + (m' - n) VT0 | no limit | 1.0639 | V | typ | measured (stretch) | block run |
| Largest error of the linear VG(T) with VG(0) = 1.20595 V | no limit | 5.6178 | mV | typ | measured (stretch) | block run |
| VREF at mid code against VR0, core extracted, every corner (signoff/vref_core.toml) | at least -1.5, at most 1.5 | 0.57306 | % | slow_cold | met | extracted core |
| VREF at mid code against VR0, op-amp extracted, every corner (signoff/vref_opamp.toml) | at least -1.5, at most 1.5 | 0.57433 | % | slow_cold | met | extracted op-amp |
| VREF at mid code against VR0, trim ladder extracted, every corner (signoff/vref_trim.toml) | at least -1.5, at most 1.5 | 0.57437 | % | slow_cold | met | extracted trim ladder |
| VREF at mid code against VR0, curvature branch extracted, every corner (signoff/vref_curv.toml) | at least -1.5, at most 1.5 | 0.57481 | % | slow_cold | met | extracted curvature branch |
| VREF at mid code against VR0, bias block extracted, every corner (signoff/vref_bias.toml) | at least -1.5, at most 1.5 | 0.57437 | % | slow_cold | met | extracted bias block |
| VREF at mid code against VR0, start-up circuit extracted, every corner (signoff/vref_startup.toml) | at least -1.5, at most 1.5 | 0.57436 | % | slow_cold | met | extracted start-up circuit |

The brown-out reset closes the short-dip overshoot. In the CI run of
commit 6b16862, the first with the monitor's collector cascodes, every dip
of the grid (0 to 2.5 V, held 2 us and 100 us, 1 us and 10 us edges) stays
at most 3.69 % above its value before the dip at every corner, and within
0.03 % 20 us after the return. The monitor's thresholds are 2.08 to 2.63 V
rising and 1.90 to 2.46 V falling over 120 samples, its hysteresis 149 to
195 mV, its stretch 2.28 to 3.47 us, and it adds 0.90 uA at most. READY
rises 8.0 to 23.8 us after a 10 us ramp, and its edge takes 60 ns at most
into 50 fF. No npn13G2, the monitor's included, sees more than 0.78 V
collector to emitter over the ramps, the dips and the grid (failure note
41). That run's trim bench found no operating point on slow_cold sample 1,
a mismatch draw that the tap capacitor's place in the netlist had shifted
(note 42); the later commit lists the capacitor last and restores the
earlier draws. In the CI run of commit d848286, with the start-up block on
its schematic, VREF's error while READY is high stayed under 0.01 % on the
1 us, 10 us and 1 ms ramps and on the restarts, the one after VREF is held
at VDD included (failure note 36). Open, with their attempts in the design
failures: V-shaped dips just below the falling threshold leave no reset
and peak 5.03 % at slow_cold (note 28); READY stays high about 0.7 us into
a dip to 2.0 V at slow_cold with VREF 2.42 % off (note 32); the start-up
after the reset's release takes 14.3 to 16.0 us at slow_cold against 10 us
(note 27); and the whole circuit's rows still simulate the start-up block
from its schematic (note 39). With seed 7 in place of CI's, 1 of 40 trim
samples at fast_hot finds no operating point (note 40); the threshold
bench and the 10 us ramp at slow_cold met every row on that seed as on
CI's.

The last line of the run on signoff/vref.toml was SIGNOFF OPEN: all that
fails there is on the pending list. The runs on the configurations of the
core, the op-amp, the trim ladder, the curvature branch, the bias block and
the start-up block end in SIGNOFF PASS (DRC, LVS, extraction, their row at
the three corners and their faults). The macro's configuration,
signoff/vref_top.toml, stands open until the macro is assembled. Only a last line of SIGNOFF PASS is signed off. The planted
faults are caught: the input pair's gates swapped and an emitter strip
shorted (LVS of the core), the load mirror's diode on the wrong side, drawn
and in the schematic alike (opamp_vref_mid_code, signoff/vref_opamp.toml)
and the ec mirror drawn 1:3, drawn and in the schematic alike, which moves
the model bench's mirror ratio to 3.0 (curvature_current_match).

## 3 Drawn blocks

Every block is drawn by its own short script under `layout/`, which places
the kit's PCells from the SG13_dev library one at a time and wires them by
hand-placed routes; `layout/kit.py` holds the few helpers that the scripts
share (a PCell, a wire, a via, a label, a group of MOS devices and its Metal3 clearance check). The blocks, their matching and
their drawn sizes are listed below; the areas are the sign-off's
BLOCK.area_um2 figures from each block's configuration (CI run of commit 7df7ba2).

| Block | Matching and placement | Size (um) | Area (um2) |
|---|---|---|---|
| vref_core | Q1 and Q2 in common centroid about the Q3 row, dummy npn ring, interdigitated resistor chains with dummies, ABBA input pair | 204.0 by 285.4 | 58,220 |
| vref_opamp | load mirror as an ABBA row, common gates side by side, compensation sinks in one row (1 2 2 1 1 2), Cc and Cd over the devices | 116.0 by 144.0 | 16,704 |
| vref_curv | Qc's 64 units in an 8 by 8 array with a ring of 28 dummies of Nx = 4, R3 and R4 as equal segments with dummies, ec mirror in one row (O O D O O) | 146.4 by 115.7 | 16,939 |
| vref_bias | Q3 mirror as one PMOS row with dummies, rhigh trickle as 72 straight segments | 50.0 by 119.9 | 5,996 |
| vref_trim | 31 graded segments in ladder order in one row with dummies, each switch over the taps it selects, bit buffers at the pins | 188.7 by 23.4 | 4,413 |
| vref_startup | monitor npns as a 3 by 6 array with Q1 in the middle and their collector cascodes beside it, every resistor chain as straight segments with the MIM capacitors over them (READY's reaching past the field), matched mirror rows, MOS devices in three tiers below a channel, the comparator's output run apart from the channel | 210.0 by 198.7 | 41,711 |

The blocks add up to 143,983 um2 (0.144 mm2), over the 0.11 mm2 budget of
the drawn macro, whose ring and routes come with its assembly. The start-up
block grew with the supply monitor and READY; about 14,000 um2 of it is its
resistor field, and a denser placement of its device tiers, which leave an
empty region beside the npn array, is open.

The core's npn array holds Q1 (64 units), Q2 (128 units of Nx = 4) and Q3
(8 units) in 23 rows, with Q1 and Q2 in separate rows mirrored about the Q3
row, so that their centroids coincide at (63.65, 78.21) um. Each ratio
resistor is a chain of straight rppd segments of one width, interdigitated
with its partner and with dummy segments at the ends, as listed below.

| Resistors | Segments | Segment (w by l) |
|---|---|---|
| R1 with R2 | 9 and 16 | 2 by 10.18 um |
| RL1 with RL2 | 11 and 23 | 2 by 44.58 um |
| Ra with Rb and Rt | 5, 75 and 24 | 2 by 19.85 um |
| R5 | 16 | 1 by 65.37 um |

![Drawn core](doc/vref_core_layout.png)

![Drawn op-amp](doc/vref_opamp_layout.png)

The other blocks' pictures are in the datasheet. Beside the kit's DRC deck,
the project measures two of the kit's rules itself on every drawn block
("SG13G2 Layout Rules", Rev. 0.4, sections 7.2.2, 5.16, 5.17 and 5.25), with
`vref/kit_rules.py`: LU.b (every N+ area outside a well within 20 um of a
substrate tie) and the spacing beside wide Metal1 to Metal5 and TopMetal2
lines. It reports no violation on any block (CI run of commit d848286). Its tests build
small layouts with a known answer.

## 4 Model

`model/vref_model.sv` is a real-number SystemVerilog model of VREF against
temperature (C), supply (V) and the five-bit trim code, for the chip's own
simulations. The bench `model` fits its parameters to block runs at each
corner, writes them to `vref_model.params` in its run folder, and compares
the model in Icarus with the whole macro on transistors. Datasheet section
10 gives its equations, parameters and instantiation, and `make sweeps`
runs it over every code, -40 to 125 C and three supplies into
`doc/model_sweeps.rst`.

## 5 Use

The sign-off command `signoff` is a tool that the project needs. It
supplies the kit's corner models, runs every bench at every locked corner and
judges the rows. Besides it, the project needs ngspice 45 with the kit's OSDI
models, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages of
`requirements.txt`, Icarus Verilog (iverilog -g2012) for the model, and
xschem for the symbol's test.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | the main job at typical: the fit and VR0, VREF at mid code, the trim and the temperature curve after trim, supply current and loop margins, each with its rows, on the extracted blocks |
| `make layout` | draws every block from the kit's PCells into `build/gds/BLOCK.gds` (`layout/BLOCK.py`) |
| `make kit-rules` | the project's own measurement of LU.b and the wide-metal spacing rules on every drawn block |
| `make test` | the pytest tests of the Python package, the kit-rule measurement, then `signoff run` on each configuration in `signoff/` (`scripts/signoff_all.sh`: the whole circuit's configuration in the background, the block configurations one after another beside it, every log printed) |
| `make plots` | redraws the datasheet's plots in `doc/` from the run folders of the last `make signoff` (`scripts/plots.py`), and the layout pictures from the GDS |
| `make datasheet-tables` | rewrites `doc/characteristics.rst` and `doc/model_terms.rst` from the same run folders |
| `make sweeps` | runs the model bench at each corner, then the model over every code, -40 to 125 C in 1 C steps and 3.0, 3.3 and 3.6 V, into `doc/model_sweeps.rst` (about 2 min, not in CI) |
| `make nodeset` | rewrites the generated nodesets in `benches/` |
| `make npn` | rewrites the generated npn array `spice/vref_npn_array.spice` |

`.ci/run` installs Icarus Verilog, xschem and GNU time when they are missing and the
Python packages, and calls `make test` under `/usr/bin/time`. On a clean
clone of commit d848286 with an empty HOME, `.ci/run` passed: `make test`
took 1,983 s (33 min) of wall time on 8 cores and 12,960 s of user and 66 s
of system CPU time. Both are over their aims of 30 min and 12,000 s, which
a machine with fewer cores needs. The specification check of
signoff/vref.toml took 1,848 s of it. Its 120 trim samples and 120 runs of
the 10 us ramp take 45 % of the benches' run time (run folders of that
run), and in a run of the 10 us ramp two thirds of ngspice's time goes into
evaluating the devices, among them 369 npn13G2
instances (design review, U2). The CI runs of commits 2090a64 and 6b16862
on the same machine took 4,251 s and 4,386 s of wall time and 29,037 s and
30,061 s of user CPU time, more than twice as much. A lone run of the 1 us
ramp at slow_cold took 71 s on the circuit before the monitor's cascodes
and on the circuit after them, while a trim sample took 31 to 39 s alone
and 58 s on average inside CI; the cause of the growth is not yet found.

## 6 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `spice/` | one block a file, the generated npn array and its generator |
| `benches/` | ngspice decks and the Python command benches, generated nodesets |
| `layout/` | one layout script a block, their shared drawing helpers (`kit.py`) and the plot of a drawn block |
| `benches/blocks/` | block testbenches, run by `scripts/run_deck.py` |
| `xschem/` | the macro's symbol, `vref_top.sym`, with the pins of `vref_top` in its port order; a chip team includes `spice/vref_top.spice` beside it, and `tests/test_symbol.py` netlists it in xschem's batch mode against that order |
| `vref/` | the VG(T) fit, the trim-code calculator, the box-method TC, the held operating points of the small-signal benches, the model's fits and runs, the noise, noise-source and regulation measurements and the kit-rule measurement |
| `model/` | the real-number SystemVerilog model, its sweep testbench and its self-checking testbench |
| `scripts/` | the plot, table, model-term and sweep generators of the documents, and the sign-off run of every configuration |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the configurations of the whole circuit and of each drawn block, the locked limits and the pending list |
| `doc/` | the datasheet and its generated tables, the production trim, the model sweeps, the design review, the crossing runs and the design failures |
