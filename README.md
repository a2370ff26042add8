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

The tables below are spec/table.md of the `signoff run` on each
configuration that `.ci/run` made on a clean clone of commit 4b57c0e with an
empty HOME, at the three locked corners (typ: tt, 3.3 V, 27 C; slow_cold: ss,
3.0 V, -40 C, wcs passives and hbt; fast_hot: ff, 3.6 V, 125 C, bcs), with
40 fixed-seed mismatch samples per corner where a row names samples. Every
figure simulates the core extracted from its layout (capacitance only) and
the other blocks from their schematics, with estimated wire loads between
blocks. The sign-off writes "on the schematic" for such figures because the
other blocks are not drawn. No figure is from the model, which is not
written yet.

The rows of the specification are listed first.

| Row | Limit | Worst | Unit | Where | Status | Figure from |
|---|---|---|---|---|---|---|
| VREF at mid code against VR0, typical corner | at least -1.5, at most 1.5 | 0.16412 | % | typ | met | extracted core |
| VREF at mid code against VR0, every corner | at least -1.5, at most 1.5 | 0.5694 | % | slow_cold | met | extracted core |
| Temperature coefficient after trim, box method, -40 to 125 C | at most 40 | 16.217 | ppm/C | slow_cold sample 30 | met | extracted core |
| VREF at 27 C after trim against the typical VR0 | at least -0.3, at most 0.3 | 0.0719 | % | slow_cold sample 9 | met | extracted core |
| VREF at 27 C before trim, sigma over mean (3 sigma within 1.5 %) | at most 0.005 | 0.0028539 |  | fast_hot, sigma/mean of 40 samples | met | extracted core |
| Temperature coefficient after trim at typical, stretch | at most 15 | 15.891 | ppm/C | typ sample 30 | missed (stretch) | extracted core |
| PSRR at 1 kHz | at least 45 | 77.285 | dB | fast_hot | met | extracted core |
| Supply current | at most 80 | 57.16 | uA | typ | met | extracted core |
| VREF error 20 us after a 10 us supply ramp from 0 V | at most 1 | 0.00011087 | % | slow_cold | met | extracted core |
| Worst final VREF error over the start-up cases, no second operating point | at most 1 | 4.4603e-05 | % | slow_cold | met | extracted core |
| Loop phase margin with a 10 pF load | at least 50 | 56.48 | deg | fast_hot | met | extracted core |
| Phase margin of the curvature branch's current loop | at least 50 | 82.981 | deg | fast_hot | met | extracted core |
| Model against transistors, VREF at mid code from -40 to 125 C | at most 1 |  | mV |  | not measured | model, not written |
| Effective temperature exponent of the saturation current, m' | no limit | 4.1894 |  | typ | measured (stretch) | extracted core |
| Temperature exponent of the collector current, n | no limit | 0.99713 |  | typ | measured (stretch) | extracted core |
| Zero-drift target VR0 = VG(0) + (m' - n) VT0 | no limit | 1.0639 | V | typ | measured (stretch) | extracted core |
| Largest error of the linear VG(T) with VG(0) = 1.20595 V | no limit | 5.6178 | mV | typ | measured (stretch) | extracted core |
| VREF at mid code against VR0, core extracted, every corner (signoff/vref_core.toml) | at least -1.5, at most 1.5 | 0.5694 | % | slow_cold | met | extracted core |

The project adds rows of its own, from the same run.

| Row | Limit | Worst | Unit | Where | Status | Figure from |
|---|---|---|---|---|---|---|
| Committed trim target against the fit of the typical corner | at least -0.1, at most 0.1 | -0.0012 | mV | typ | met | extracted core |
| Smallest VREF step between adjacent trim codes, 27 C | at least 0.1 | 0.13273 | % | typ | met | extracted core |
| Largest VREF step between adjacent trim codes, 27 C | at most 0.16 | 0.13842 | % | typ | met | extracted core |
| VREF at code 0 against VREF at code 15.5 | at most -2 | -2.0995 | % | typ | met | extracted core |
| VREF at code 31 against VREF at code 15.5 | at least 2 | 2.0993 | % | typ | met | extracted core |
| Worst final VREF error with 4 sigma of op-amp offset, held low and 1 ms ramp | at most 1 | 3.9731e-05 | % | slow_cold | met | extracted core |
| Lowest final VREF with 4 sigma of op-amp offset, either sign | at least 1 | 1.0667 | V | slow_cold | met | extracted core |
| Least drain headroom of the ec mirror over -40 to 125 C after trim | at least 0.1 | 0.1492 | V | slow_cold sample 30 | met | extracted core |
| VREF peak above its final value over a 10 us supply ramp | at most 5 | 0.55796 | % | fast_hot | met | extracted core |
| VREF peak above its final value over a 100 us supply ramp | at most 5 | 2.5602 | % | fast_hot | met | extracted core |
| VREF peak above its final value over a 1 ms supply ramp | at most 5 | 2.4314 | % | typ | met | extracted core |
| VREF peak above final after dips to 1.5 V and 2.0 V, edges at the 10 us ramp's slope | at most 5 | 2.3356 | % | slow_cold | met | extracted core |
| VREF peak above final after dips to 1.5 V and 2.0 V with 1 us edges | at most 5 | 6.0406 | % | fast_hot | missed | extracted core |
| Lowest VDD with VREF within 1 % of final on a 1 ms ramp | at most 3 | 2.16 | V | slow_cold | met (stretch) | extracted core |
| Highest VCE of Q1, Q2, Q3 and the Qc group over the ramps and dips | at most 1.2 | 0.77962 | V | slow_cold | met | extracted core |
| Highest VCE of Q1, Q2, Q3 and the Qc group over -40 to 125 C after trim | at most 1.2 | 0.7881 | V | fast_hot sample 27 | met | extracted core |
| VREF error 20 us after a 10 us supply ramp, mismatch samples | at most 1 | 0.0042946 | % | slow_cold sample 15 | met | extracted core |
| VREF peak above its final value over a 10 us supply ramp, mismatch samples | at most 5 | 0.82911 | % | fast_hot sample 6 | met | extracted core |
| Supply rejection at 10 kHz | at least 30 | 61.757 | dB | slow_cold | met (stretch) | extracted core |
| Supply rejection at 100 kHz | at least 20 | 39.855 | dB | slow_cold | met (stretch) | extracted core |
| Supply rejection at 1 MHz | at least 0 | 8.637 | dB | slow_cold | met (stretch) | extracted core |

The tc_trimmed_typical_stretch row is a stretch goal and gates nothing. One
sample of 40 at typ (sample 30) reached 15.89 ppm/C against the stretch
bound of 15 ppm/C, while every sample meets the specification's 40 ppm/C.
The row overshoot_dip_fast_edge is the project's own case of a dip whose
1 us return edge is over four times steeper than the 10 us ramp. It misses
at fast_hot (6.04 %) and stands in `signoff/pending` with the four attempts
of the design failures note 13.

The trimmed curve at the typical corner is shown below (`make plots`, from
the trim_tc run of `make` at commit e0523e6; nominal sample, code 15, core
extracted). It is 1.60 mV peak to peak, and the rise above 100 C is the
collector-substrate leakage of Q2.

![VREF after trim against temperature](doc/vref_temperature.png)

The verdict of the run on signoff/vref.toml is SIGNOFF OPEN, and that on
signoff/vref_core.toml is SIGNOFF PASS (DRC, LVS, extraction, its row and
both of its faults). Only a last line of SIGNOFF PASS is signed off. The
open items stand in `signoff/pending`, which CI prints: the overshoot after
a fast dip at fast_hot, the model and its agreement row, the long sweeps,
the model's fault and the datasheet.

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
matched, from `signoff run signoff/vref_core.toml` of the CI run above). Beside the kit's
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
clone of commit 4b57c0e with an empty HOME, the whole CI run took 802 s
(13 min 22 s) on 8 cores, of which `make test` took 801 s and the
specification check of signoff/vref.toml 765 s.

## 5 Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `spice/` | one block a file, the generated npn array and its generator |
| `benches/` | ngspice decks and the Python command benches, generated nodesets |
| `layout/` | the core's layout script and its plot |
| `benches/blocks/` | block testbenches, run by `scripts/run_deck.py` |
| `vref/` | the VG(T) fit, the trim-code calculator, the box-method TC, the held operating points of the small-signal benches and the kit-rule measurement |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the production trim, the design review, the crossing runs and the design failures |
