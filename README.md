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
sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim). The core (vref_core,
with the op-amp's input pair) is drawn, and every row is simulated with the
core extracted from its layout and the other blocks from their schematics.

## 1 Block diagram

The Brokaw core sets VREF = (1 + Ra/Rb) VB. The op-amp closes the core loop,
the trim ladder sets the collector-current ratio and so only the PTAT term,
and the curvature branch adds (R2/R3) VT ln(T/T0) to VB. The op-amp's
Miller capacitor returns to its first stage through a common gate held from
ground, so the supply does not couple into VREF through it, and a headroom
limiter turns the second stage off while the core lacks headroom at low VDD,
which keeps VREF from overshooting during power-up.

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
| vref_opamp | tail, load mirror, second stage, current-buffer compensation (18 pF and 4 pF), headroom limiter | vdd vss tail d1 d2 out nbias q3c |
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

The table below is spec/table.md of the `signoff run signoff/vref.toml` that
`.ci/run` made on a clean clone of commit e78cb94 (circuits and benches as
at 6af58b4), at the three locked
corners (typ: tt, 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C, wcs passives
and hbt; fast_hot: ff, 3.6 V, 125 C, bcs), with 40 fixed-seed mismatch
samples per corner in trim_tc. Every figure is from the schematic, with
junction areas and estimated wire loads; none is extracted or from the model.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| VREF at mid code against VR0, typical corner | -1.5 to 1.5 | 0.068 | % | typ | met, schematic |
| VREF at mid code against VR0, every corner | -1.5 to 1.5 | 0.494 | % | slow_cold | met, schematic |
| Temperature coefficient after trim, box method, -40 to 125 C | at most 40 | 13.5 | ppm/C | slow_cold sample 33 | met, schematic |
| VREF at 27 C after trim against the typical VR0 | -0.3 to 0.3 | 0.078 | % | fast_hot sample 22 | met, schematic |
| VREF at 27 C before trim, sigma over mean | at most 0.005 | 0.0030 | | fast_hot, 40 samples | met, schematic |
| Temperature coefficient after trim at typical (stretch) | at most 15 | 10.2 | ppm/C | typ sample 27 | met, schematic |
| PSRR at 1 kHz | at least 45 | 53.0 | dB | slow_cold | met, schematic |
| Supply current | at most 80 | 52.3 | uA | typ | met, schematic |
| VREF error 20 us after a 10 us supply ramp from 0 V | at most 1 | 4.3e-5 | % | fast_hot | met, schematic |
| Worst final VREF error over the start-up cases | at most 1 | 4.4e-5 | % | fast_hot | met, schematic |
| Loop phase margin with a 10 pF load | at least 50 | 69.5 | deg | typ | met, schematic |
| Phase margin of the curvature branch's current loop | at least 50 | 82.8 | deg | fast_hot | met, schematic |
| Model against transistors, VREF at mid code, -40 to 125 C | at most 1 | | mV | | not measured, pending |
| m' of the free fit | | 4.189 | | typ | measured, schematic |
| n of the free fit | | 0.997 | | typ | measured, schematic |
| VR0 = VG(0) + (m' - n) VT0 | | 1.06385 | V | typ | measured, schematic |
| Error of the linear VG(T) with VG(0) = 1.20595 V | | 5.62 | mV | typ | measured, schematic |

The project adds rows of its own, from the same run.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Committed trim target against the typical fit | -0.1 to 0.1 | -0.0012 | mV | typ | met, schematic |
| Smallest VREF step between adjacent codes | at least 0.10 | 0.133 | % | typ | met, schematic |
| Largest VREF step between adjacent codes | at most 0.16 | 0.138 | % | typ | met, schematic |
| VREF at code 0 against code 15.5 | at most -2 | -2.098 | % | typ | met, schematic |
| VREF at code 31 against code 15.5 | at least 2 | 2.098 | % | typ | met, schematic |
| Final error with 4 sigma of op-amp offset, restarts | at most 1 | 1.7e-5 | % | slow_cold | met, schematic |
| Lowest final VREF with 4 sigma of op-amp offset | at least 1.0 | 1.067 | V | slow_cold | met, schematic |
| Least ec mirror headroom after trim, -40 to 125 C | at least 0.1 | 0.149 | V | slow_cold sample 3 | met, schematic |

The trimmed curve at the typical corner is shown below (`make plots`, from
the trim_tc run of `make`; nominal sample, code 15). It is 1.45 mV peak to
peak, and the rise above 100 C is the collector-substrate leakage of Q2.

![VREF after trim against temperature](doc/vref_temperature.png)

The verdict of that run is SIGNOFF OPEN. Only a last line of SIGNOFF PASS
is signed off. The open items stand in `signoff/pending`, which CI prints:
the model and its agreement row, the drawn and extracted core, the kit-rule
script, the model and layout faults, the crossing runs and the datasheet's
layout figures.

## 3 Drawn core

The core is drawn by `layout/vref_core.py`, which places the kit's own
PCells from the SG13_dev library one at a time and wires them. The npn
array holds Q1 (64 units), Q2 (128 units of Nx = 4) and Q3 (8 units) in 23
rows, with Q1 and Q2 in separate rows mirrored about the Q3 row, so that
their centroids coincide at (63.65, 78.21) um. A ring of dummy npns and a
substrate-tie ring surround it. Each ratio resistor is a chain of straight
rppd segments of one width, interdigitated with its partner and with dummy
segments at the ends, as listed below.

| Resistors | Segments | Segment (w by l) |
|---|---|---|
| R1 with R2 | 9 and 16 | 2 by 10.18 um |
| RL1 with RL2 | 11 and 23 | 2 by 44.58 um |
| Ra with Rb and Rt | 5, 75 and 24 | 2 by 19.85 um |
| R5 | 16 | 1 by 65.37 um |

The op-amp's input pair is drawn as its ABBA quad inside the core, and the
cascodes MC1 to MC3 beside the array. Every port is labelled on metal in the
top cell.

![Drawn core](doc/vref_core_layout.png)

The core measures 204.0 by 285.4 um, an area (vref_core.area_um2) of
58,220 um2, with 3230.6 fF of extracted wiring capacitance (DRC clean, LVS
matched, from `signoff run signoff/vref_core.toml` of CI_RUN). Beside the kit's
DRC deck, the project measures two of the kit's rules itself on the built
core ("SG13G2 Layout Rules", Rev. 0.4, sections 7.2.2, 5.16, 5.17 and 5.25),
with `vref/kit_rules.py`: LU.b (every N+ area outside a well within 20 um of
a substrate tie) and the spacing beside wide Metal1 to Metal5 and TopMetal2
lines. On the core it reports 0 violations in 6 checks, with 287 N+ areas
measured for LU.b; there is no TopMetal2 and no metal line wider than 10 um,
so those rules have nothing to judge. Its tests build small layouts with a
known answer.

## 4 Use

The sign-off command `signoff` is a tool that the project needs. It
supplies the kit's corner models, runs every bench at every locked corner and
judges the rows. Besides it, the project needs ngspice 45 with the kit's OSDI
models, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 and the packages of
`requirements.txt`.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | the main job at typical: the fit and VR0, VREF at mid code, the trim and the temperature curve after trim, supply current and loop margins, each with its rows, on the extracted core |
| `make layout` | draws the core from the kit's PCells into `build/gds/vref_core.gds` (`layout/vref_core.py`) |
| `make kit-rules` | the project's own measurement of LU.b and the wide-metal spacing rules on the drawn core |
| `make test` | the pytest tests of the Python package, the kit-rule measurement, then `signoff run` on each configuration in `signoff/` |
| `make plots` | rewrites `doc/vref_temperature.png` from the main job's trim_tc run and `doc/vref_core_layout.png` from the GDS |
| `make nodeset` | rewrites the generated nodesets in `benches/` |
| `make npn` | rewrites the generated npn array `spice/vref_npn_array.spice` |

`.ci/run` installs the Python packages and calls `make test`. On a clean
clone of commit e78cb94 with an empty HOME, the whole CI run took 228 s on
8 cores, of which `make test` took 226 s and the sign-off's specification
check 215 s.

## 5 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `spice/` | one block a file, the generated npn array and its generator |
| `benches/` | ngspice decks and the Python command benches, generated nodesets |
| `benches/blocks/` | block testbenches, run by `scripts/run_deck.py` |
| `vref/` | the VG(T) fit, the trim-code calculator and the box-method TC |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the production trim, the design review and the design failures |
