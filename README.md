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
extracted but the curvature branch, which stays on its schematic there
until its dummy ring is redrawn (section 2). The blocks are not yet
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
lags a fast supply edge.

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
| vref_opamp | tail, load mirror, second stage with its current limit, current-buffer compensation (18 pF and 4 pF) with its bias clamped to VREF, headroom limiter gated by VREF | vdd vss tail d1 d2 out nbias q3c |
| vref_trim | graded 31-segment ladder, 5-level switch tree, bit buffers | vdd vss t0 c1 g1 trim0 trim1 trim2 trim3 trim4 |
| vref_curv | Qc, R3, R4, Iconst OTA and follower, ec mirror | vdd vss vref vb e vcas vt nbias ota_out fgate |
| vref_bias | mirror of Q3's PTAT current, nbias, rhigh trickle, VCAS replica | vdd vss vref vcas q3c nbias |
| vref_startup | self-biased start-up, rhigh and hv MOS | vdd vss vref |
| vref_loop | every block wired, both loops open at a port pair | vdd vss amp_out vref ota_out fgate trim0..trim4 |
| vref_top | the macro | VDD VSS VREF TRIM0..TRIM4 |

The macro's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| VREF | output | reference, 10 pF load |
| TRIM4..TRIM0 | input | trim code, static, 3.3 V levels; code 16 (TRIM4 high) is mid code |

## 2 Results

The datasheet (`doc/datasheet.rst`) gives every row of the specification and
of the project with its limit, typical and worst value, the pins, the
operating conditions, the fit, the trim, the area and the model. Its
figures, and those below, are from the `signoff run` on each configuration
that `.ci/run` made on a clean clone of commit 1e6683f with an empty HOME,
at the three locked corners (typ: tt, 3.3 V, 27 C; slow_cold: ss, 3.0 V,
-40 C, wcs passives and npn; fast_hot: ff, 3.6 V, 125 C, bcs), with 40
fixed-seed mismatch samples per corner where a row names samples. Every
figure simulates the core extracted from its layout (capacitance only) with
the other blocks as schematics and estimated wire loads between blocks; the
sign-off writes "on the schematic" for such figures because the other
blocks are not drawn. The model's agreement compares the SystemVerilog
model with those transistors.

The rows of the specification are summarised below.

| Row | Limit | Typical | Worst | Unit | Worst at | Status | Figure from |
|---|---|---|---|---|---|---|---|
| VREF at mid code against VR0, typical corner | -1.5 to 1.5 | 0.161 | 0.161 | % | typ | met | extracted core |
| VREF at mid code against VR0, every corner | -1.5 to 1.5 | 0.161 | 0.566 | % | slow_cold | met | extracted core |
| Temperature coefficient after trim, -40 to 125 C | at most 40 | 8.87 | 16.27 | ppm/C | slow_cold sample 37 | met | extracted core |
| VREF at 27 C after trim against VR0 | -0.3 to 0.3 | 0.006 | 0.074 | % | fast_hot sample 8 | met | extracted core |
| VREF before trim, sigma over mean | at most 0.005 | | 0.00277 | | fast_hot | met | extracted core |
| Temperature coefficient after trim at typical, stretch | at most 15 | 8.87 | 11.32 | ppm/C | typ sample 37 | met (stretch) | extracted core |
| PSRR at 1 kHz | at least 45 | 82.6 | 79.0 | dB | fast_hot | met | extracted core |
| Supply current | at most 80 | 57.2 | 57.2 | uA | typ | met | extracted core |
| VREF error 20 us after a 10 us ramp | at most 1 | 3.1e-5 | 1.7e-3 | % | slow_cold | met | extracted core |
| Worst final error over the start-up cases | at most 1 | 2.6e-5 | 2.6e-5 | % | typ | met | extracted core |
| Loop phase margin, 10 pF | at least 50 | 75.6 | 66.4 | deg | fast_hot | met | extracted core |
| Curvature loop phase margin | at least 50 | 84.0 | 83.0 | deg | fast_hot | met | extracted core |
| Model against transistors, -40 to 125 C, mid code | at most 1 | 0.319 | 0.321 | mV | fast_hot | met | model against extracted core |
| VREF at mid code, core configuration (signoff/vref_core.toml) | -1.5 to 1.5 | 0.161 | 0.566 | % | slow_cold | met | extracted core |

Every row of the project is met as well. The stretch rows of noise at 10 Hz
and from 0.1 to 10 Hz miss their bounds (1.29 uV/rtHz and 9.98 uV at typ);
stretch rows gate nothing.

The last line of the run on signoff/vref.toml is SIGNOFF PASS, and so is
that on signoff/vref_core.toml (DRC, LVS, extraction, its row and both of
its faults). Only a last line of SIGNOFF PASS is signed off, and
`signoff/pending` is empty. Both circuit faults of signoff/vref.toml are
caught: the load mirror's diode on the wrong side (vref_mid_code_typical)
and the ec mirror drawn 1:3, which moves the model bench's mirror ratio to
3.0 and its curvature mismatch to 29.4 to 30.0 % at the three corners
(curvature_current_match).

## 3 Drawn blocks

Every block is drawn by its own short script under `layout/`, which places
the kit's PCells from the SG13_dev library one at a time and wires them by
hand-placed routes; `layout/kit.py` holds the few helpers that the scripts
share (a PCell, a wire, a via, a label). The blocks, their matching and
their drawn sizes are listed below; the areas are the sign-off's
BLOCK.area_um2 figures from each block's configuration (CI run of commit 8ea1ecb).

| Block | Matching and placement | Size (um) | Area (um2) |
|---|---|---|---|
| vref_core | Q1 and Q2 in common centroid about the Q3 row, dummy npn ring, interdigitated resistor chains with dummies, ABBA input pair | 204.0 by 285.4 | 58,220 |
| vref_opamp | load mirror as an ABBA row, common gates side by side, compensation sinks in one row (1 2 2 1 1 2), Cc and Cd over the devices | 116.0 by 144.0 | 16,704 |
| vref_curv | Qc's 64 units in an 8 by 8 array with a dummy ring, R3 and R4 as equal segments with dummies, ec mirror in one row (O O D O O) | 133.8 by 115.7 | 15,481 |
| vref_bias | Q3 mirror as one PMOS row with dummies, rhigh trickle as 72 straight segments | 50.0 by 119.9 | 5,996 |
| vref_trim | 31 graded segments in ladder order in one row with dummies, each switch over the taps it selects, bit buffers at the pins | 188.7 by 23.4 | 4,413 |
| vref_startup | rhigh pull-up as 28 straight segments, detector and injector under VREF's entry | 24.6 by 104.4 | 2,568 |

The blocks add up to 103,382 um2 (0.103 mm2) against the 0.11 mm2 budget of
the drawn macro, whose ring and routes come with its assembly.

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
lines. It reports no violation on any block (CI run of commit 8ea1ecb). Its tests build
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
`requirements.txt`, and Icarus Verilog (iverilog -g2012) for the model.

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

`.ci/run` installs Icarus Verilog when it is missing and the Python
packages, and calls `make test`. On a clean clone of commit 1e6683f with an
empty HOME, the whole CI run took 1014 s (16 min 54 s) on 8 cores, of which
the specification check of signoff/vref.toml took 923 s and its fault check
40 s.

## 6 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `spice/` | one block a file, the generated npn array and its generator |
| `benches/` | ngspice decks and the Python command benches, generated nodesets |
| `layout/` | one layout script a block, their shared drawing helpers (`kit.py`) and the plot of a drawn block |
| `benches/blocks/` | block testbenches, run by `scripts/run_deck.py` |
| `vref/` | the VG(T) fit, the trim-code calculator, the box-method TC, the held operating points of the small-signal benches, the model's fits and runs, the noise, noise-source and regulation measurements and the kit-rule measurement |
| `model/` | the real-number SystemVerilog model, its sweep testbench and its self-checking testbench |
| `scripts/` | the plot, table, model-term and sweep generators of the documents, and the sign-off run of every configuration |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the configurations of the whole circuit and of each drawn block, the locked limits and the pending list |
| `doc/` | the datasheet and its generated tables, the production trim, the model sweeps, the design review, the crossing runs and the design failures |
