# evlogq

evlogq is a quadrature current-mode oscillator hard macro for an optical-link transceiver on IHP
SG13G2. It delivers two class-A sink currents, I and Q, 90 degrees apart (Q lags I) near 10 MHz,
80 uA DC and 40 uA peak each, from a 2.5 to 3.0 V rail over -40 to 105 C. It is a log-domain loop
of two lossless npn13G2 integrators, biased by a delta-Vbe/rppd PTAT current so that
w0 = ln(8)/(R·sqrt(C1·C2)) follows R times C rather than temperature, with an amplitude servo.
There is no logic: the enable is a pin with a transistor-level receiver, so no logic bench, reset
test, OpenROAD flow or logic fault applies. The datasheet is doc/datasheet.md; the Verilog-A
model is models/evlogq.va, and its long records are in doc/records.md.

## Block diagram

```
 en, iamp ──> [ptat_bias]  enable receiver, ΔVbe/rppd core (1:8), start-up, vcas0/vcas1 rails,
                  │        iamp input diode = iref, the I_DC line nref
                  │  enb pg pc nc vcas0 vcas1 iref nref ──> every block
                  v
        ┌──────── ab = V(c1) + Vbe(I_B) (q2, a diode from c1) ──────────────┐
        │                                                                   v
 [integ_inv]  C1·V_T·dI_I/dt = I_B·(I_DC − I_Q) + I_I·I_d(vk)     [integ_ni]  C2·V_T·dI_Q/dt = I_B·(I_I − I_DC)
   │   │   ^    input diode carries 2·I_DC − I_Q                    │   │    │
   │   │   └──────────────── ba: copy of I_Q (sink) ─────────────────┘   │    │
   │   └─ ×8 pin stage ──> ioi                         ×8 pin stage ──> ioq  │
   └─ deti, detib ───────> [peak_det] <────────────────────── detq, detqb
                            vpk: one hold on four followers, the crests of I, −I, Q and −Q
                            (refreshed every T/4); vref: replica at an AC peak of I_DC/2
                              v
                         [servo_ota] ── vk ──> integ_inv's damping input (zero near nc)

 [centre]  two centring loops: the det strings' midpoints of each state (ti/tib, tq/tqb) into a
           hold cap between vbt and vbr of the other integrator, whose qt base then scales its
           E- term by exp(trim): I's mean onto integ_inv's window through integ_ni, Q's onto
           integ_ni's window through integ_inv
```

Each leaf block is one hand-written SPICE subcircuit in cells/, with the reasons for its sizes
beside its devices; top/evlogq.spice joins them. The ports between blocks are described in
doc/interfaces.md, the design failures met so far in doc/design-notes.md, and the design
reviews' findings with the runs that cover them in doc/design_review.rst.

## Results

The table gives the drawn core's figures: integ_ni and integ_inv are taken from their extracted
layouts and ptat_bias, peak_det and servo_ota from their schematics (ptat_bias and peak_det with
estimated wire loads, servo_ota without; design note 91). They are from CI's run of commit
51f8807 on a clean clone (the commit after it changes only the docs, the plots and the pending
list). The rows of each drawn cell alone come from `signoff run signoff/integ_ni.toml` and
`signoff run signoff/integ_inv.toml` in the same run, and the model's rows from the model bench
in it (models/evlogq.va against the transistors, each from its own block decks and run). osc
steps at 1 ns at tt and slow and 0.4 ns at fast (design note 64). Corners: tt (2.75 V, 27 C),
slow (ss, 2.5 V, -40 C, res/cap/hbt wcs), fast (ff, 3.0 V, 105 C, bcs). How each figure got
where it is is in the design notes (52 to 62 for the four-phase detector, 63 to 69 for CI's time
and the mismatch runs, 82 to 94 for the operating points under mismatch).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| freq, freq_tt | 7.5 to 12.5 MHz | 9.49 | 7.923 | 11.56 | met |
| freq_tempco | ≤ 4 % | 1.8 | 2.12 | 1.6 | met |
| freq_low_temp, freq_high_temp (R16) | 7.5 to 12.5 MHz | 9.319, 9.603 | 7.645, 7.924 | 11.54, 11.85 | met |
| thd_i, thd_q | ≤ 1 % | 0.617, 0.450 | 0.199, 0.159 | 0.923, 0.692 | met |
| quad, quad_tt | ≤ 2 deg | 0.482 | 0.176 | 1.044 | met |
| quad_mismatch | ≤ 2 deg, 30 seeds | 22 of 30 seeds read a figure: 15 within 2 deg (0.08 to 1.73 deg), 7 over it (2.33 to 7.55 deg; six with pin I clipping); 8 drifting across the window (1.3 to 46%). vref 0.47 to 0.77 V over the seeds (design notes 87, 88 and 94; one attempt on this revision recorded) | | | pending |
| peak_i, peak_q | 34 to 46 uA | 41.29, 41.25 | 41.07, 41.13 | 41.78, 41.65 | met |
| env_settle (R23) | ≤ 7 us | 3.41 | 4.95 | 5.97 | met |
| vk_ripple (R25) | ≤ 6 mV p-p | 1.14 | 2.03 | 1.35 | met |
| vref (R30, figure) |  | 0.622 | 0.611 | 0.642 | figure |
| settle | ≤ 10 us, slow |  | 1.56 |  | met |
| idd | ≤ 1.6 mA, tt | 0.420 |  |  | met |
| loop_overshoot | ≤ 25 % | 0.323 | 3.91 | 1.88 | met |
| bias_start | ≤ 2 us | 0.357 | 0.394 | 0.344 | met |
| thd_i_stretch, thd_q_stretch | ≤ 0.5 % (stretch) | 0.617, 0.450 |  |  | missed for I (stretch, gates nothing) |
| quad_stretch | ≤ 1 deg (stretch) | 0.482 |  |  | met |
| servo_pm (R10, R11, R18, R24) | ≥ 65 deg | 68.4 | 69.7 | 66.8 | met |
| servo_fc (R24) | ≥ 200 kHz | 217.6 | 212.2 | 229.8 | met |
| npn_vce_max (R5) | ≤ 1.5 V | 1.357 | 1.424 | 1.228 | met |
| npn_vce_min (R5) | ≥ 0.3 V | 0.410 | 0.447 | 0.338 | met |
| npn_veb_rev | ≤ 1.2 V, fast | (0.375) | (0.217) | 0.408 | met |
| start_m (R4) | ≤ 0.65, slow |  | 0.559 |  | met |
| idd_disabled (R9) | ≤ 1 uA | 0.0011 | 0.0024 | 0.0088 | met |
| iamp_disabled (R9) | ≤ 1.2 V | 0.726 | 0.810 | 0.621 | met |
| en_low (R6) | ≤ 1 uA at 0.3·vdd | (0.059) | 0.011 | 0.17 | met |
| en_high (R6) | 34 to 46 uA at 0.7·vdd | (41.4) | 40.9 | 42.2 | met |
| pin_spike (R15): every enable edge over 1.25·DC + AC peak | ≤ 1 | 0.958 | 0.897 | 1.069 | met at tt and slow; pending at fast (a re-enable after 0.2 us low) |
| pin_restart: pin I's mean after a re-enable over its DC | ≥ 0.9 | 0.973 | 0.988 | 0.982 | met |
| model_freq, model_freq_ends: model against transistors | ≤ 3 % | 0.24 | 0.52 | 0.11 | met |
| model_settle: the model's envelope within 10% after en | ≤ 10 us, tt | 5.41 |  |  | met |
| model_loop_overshoot: the model after loopstep's iamp step | ≤ 25 %, tt | 14.3 |  |  | met |
| integ_ni damping (R2), integ_ni alone, extracted | ≤ 0.5 deg | 0.455 | 0.419 | 0.477 | met |
| integ_inv ugf, integ_inv alone, extracted | 6.5 to 13.5 MHz | 9.313 | 7.803 | 11.32 | met |

Figures in brackets are from corners that the row does not name. osc also prints each pin's
mean and trough (the smallest pin current) and vref's mean, for the seeds above all. Planted
faults: swap_pins (top level, I and Q swapped) must fail spec:quad_tt, the row quad at tt alone
(design note 92); no_kick (the kick cap left out of integ_ni's schematic and drawing) must fail
spec:settle; long_release (integ_inv's release sink 20 um long in place of 2 um, schematic and
drawing) must fail spec:settle; servo_rz (servo_ota's Rz one rppd unit in place of ten) must
fail spec:model_settle, a figure that the model computes from servo_ota's block deck;
layout_swapped_finger (integ_ni's drawing) must fail lvs. no_kick no longer fails settle,
because the faster loop grows the oscillation from the release itself, and stands pending as a
listed miss; long_release is its successor (design note 77). Every unmet row stands in
signoff/pending with its reason.

CI: the clean clone's `.ci/run` of commit 51f8807 ran with an empty HOME on this 8-core machine,
idle but for it, eight simulations at a time: the tests passed (102), integ_ni and integ_inv
ended in SIGNOFF PASS, and the macro ended in SIGNOFF OPEN, with the spec check's misses
quad_mismatch and pin_spike (at fast) and the faults check's miss no_kick, all in
signoff/pending; swap_pins, long_release and servo_rz were caught. It printed 20 wall minutes
and 122.4 CPU-minutes against a budget of 200. The 30 seeds cost 60.6 of it, at most 3.0
minutes a seed, and no single run more than 5.6 (osc at fast, at 0.4 ns).

## Tools

The project needs `signoff` (the project's sign-off, on PATH), ngspice 45, OpenVAF (which
compiles the Verilog-A model), Magic (which draws the core; signoff also runs Netgen and KLayout
for LVS and DRC) and the IHP SG13G2 kit under $PDK_ROOT, with python3 (numpy, matplotlib,
pytest). The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is
listed, with its reason, in signoff/pending, which CI prints.

## Set-up and use, on a fresh machine

The main job, one simulation of the osc bench at the typical corner (it installs the Python
packages it needs first and draws the core, which the macro takes from its extracted layout):

    make sim BENCH=osc CORNER=tt

The tests: the project's own tests, the pending list, then the drawing of the core and the
whole sign-off of integ_ni alone, integ_inv alone and the macro (what CI runs, through .ci/run):

    make test

.ci/run installs the Python packages (and make, if missing), runs `make test` with an empty HOME,
fails on SIGNOFF FAIL or ERROR, and prints its wall minutes and its CPU-minutes (user and system
time of all it ran) against the budget of 200. Both commands work in a clone with nothing beside
it: signoff run compares the locked rows with ../shared/lock only where that folder exists.

Other targets: `make sim BENCH=NAME CORNER=tt|slow|fast` for any bench of signoff/evlogq.toml
(osc, settle, tempco, loopstep, startup, enable, vce, servo_ac, model), `make seeds BENCH=osc` for the 30
mismatch seeds, `make step-check` for osc at a 0.25 ns step at each corner (the reference for
the bench's own step), `make loop` for the amplitude loop's design benches (plant, servo_ac) at
every corner, `make blocks` for the block benches of peak_det and ptat_bias, `make layout` to draw
integ_ni and integ_inv, `make layout-png` for their pictures, `make signoff`, `make vce-deck`
after a cell gains or loses an NPN (benches/vce.sp is generated), `make wire-loads` after a
schematic block gains or loses a device (benches/wire_loads.py writes each block's wire loads),
and `make budget` for the DC-level budget under mismatch (one device at a time, then one device
family over 10 seeds, on the schematic at tt: about 105 CPU-minutes; design notes 82 to 86).

## Verilog-A model

models/evlogq.va writes the macro as its equations (design note 70): the two log-domain states
on their capacitors with each integrator's gain per unit bias and phase error, integ_inv's
damping input, the four-phase detector as a hold with its refresh ripple, servo_ota's transfer
with its clamps and preset, the PTAT bias and its temperature law, and the pins as current
sinks. It is continuous in time (ddt on capacitors only). The command bench `model`
(benches/model.py) takes every parameter from block decks that it runs at the corner through
the corner's netlist (benches/model/: integ_inv, integ_inv_gd, integ_ni, ptat_bias, peak_det,
servo_ota; the integrators extracted), compiles the model with OpenVAF, runs it, runs the
transistors' frequency itself, and prints model.freq_err_pct, the model's settling and loop
overshoot, and each parameter. In CI's run of commit 51f8807 the model agrees with the
transistors on frequency to 0.24% at tt (row model_freq, at most 3%), and to 0.52% and 0.11% at
slow and fast (project row model_freq_ends). Its balance is the blocks', which puts vk 71 mV
above the loop of transistors' at tt (0.941 against 0.870 V in CI's run of commit 4476466; design note 73,
pending as model_balance), so its start after en is its own. `make records` runs the long records on the model (amplitude settling over iamp steps,
a spectrum of over 2,000 cycles, frequency over temperature and supply with the model bench at
each point) and writes doc/records.md. `make plots` draws the datasheet's plots from the last
sign-off run and the records (doc/plots.py).

## Drawn core

integ_ni and integ_inv, each with its state capacitor, mirrors and pin stage, are drawn in Magic
by one Tcl script a cell (layout/integ_ni.tcl, layout/integ_inv.tcl; `make layout` writes
build/layout/). The MOS devices, rppd bars and MIM caps come from the kit's Magic generators and
the npn13G2 from the kit's own cell in sg13g2_pr.gds, read read-only. Each script places the
devices in rows with a routing channel beside each row and draws every wire itself; there is no
router. The npn rows are mirrored about their middle with a dummy at each end, and the matched
P mirrors are split into fingers in common-centroid order. Sizes and wiring are from `signoff
run signoff/integ_ni.toml` and `signoff run signoff/integ_inv.toml` (lvs and pex) in CI's run of
commit 1700a99, and the pictures from the same drawings (`make layout-png`).

| cell | size | extracted wiring | picture |
|---|---|---|---|
| integ_ni | 175.5 × 77.8 um (13,651 um²) | 523 fF | doc/integ_ni_layout.png |
| integ_inv | 116.9 × 116.4 um (13,608 um²) | 872 fF | doc/integ_inv_layout.png |

signoff/integ_ni.toml and signoff/integ_inv.toml judge each cell alone (kind analog): DRC in
the kit's KLayout deck, LVS by Magic and Netgen, extraction of capacitance, and one row on the
extracted cell (integ_ni's damping angle, integ_inv's unity-gain frequency). The planted layout
fault layout_swapped_finger (one finger of integ_ni's detector copy drawn on the P diode's cascode)
must fail lvs. In signoff/evlogq.toml both cells are taken from their extracted netlists in
every bench of the macro.

Magic's extracted netlist carries no instance parameter, so its npn13G2 run with the kit's
default selft=1 (self-heating on), where the schematics set selft=0 (the kit's self-heating
network gives NaN at zero current, where the disabled state puts every NPN). The macro's benches
converge with it, more slowly at -40 C; design note 40 gives its effect on the loop.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the six leaf blocks: ptat_bias, integ_inv, integ_ni, peak_det, servo_ota, centre |
| layout/ | the Magic scripts of the drawn cells, and png.py, which renders their pictures |
| top/ | evlogq.spice, the macro |
| models/ | evlogq.va, the Verilog-A model (OpenVAF) |
| benches/ | the sign-off benches (plain ngspice decks) and their post scripts; benches/blocks/ holds block benches, benches/model/ the model bench's block decks, benches/records/ the records' decks |
| signoff/ | evlogq.toml (the macro), integ_ni.toml and integ_inv.toml (each drawn cell alone), the locked evlogq.limits.toml, loop.toml and block_*.toml (design benches, not part of the sign-off), pending |
| tests/ | the project's own tests (pytest), tests/cases/ their inputs, tests/faults/ the planted faults |
| doc/ | datasheet (and plots.py, which draws its PNGs), records (generated by `make records`), interfaces, design notes, design review table |
