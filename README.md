# evlogq

evlogq is a quadrature current-mode oscillator hard macro for an optical-link transceiver on IHP
SG13G2. It delivers two class-A sink currents, I and Q, 90 degrees apart (Q lags I) near 10 MHz,
80 uA DC and 40 uA peak each, from a 2.5 to 3.0 V rail over -40 to 105 C. It is a log-domain loop
of two lossless npn13G2 integrators, biased by a delta-Vbe/rppd PTAT current so that
w0 = ln(8)/(R·sqrt(C1·C2)) follows R times C rather than temperature, with an amplitude servo.
There is no logic: the enable is a pin with a transistor-level receiver, so no logic bench, reset
test, OpenROAD flow or logic fault applies. The datasheet is doc/datasheet.md; the Verilog-A
model is models/evlogq.va, and its long records are in doc/records.md.

## Set-up and use on a fresh machine

The project needs the tools listed under Tools below on the machine; everything else it installs
itself. In a fresh clone, two commands do the whole set-up and the work.

The main job, one simulation of the osc bench at the typical corner:

    make sim BENCH=osc CORNER=tt

It installs the Python packages that the post scripts import (numpy, matplotlib, pytest), draws
integ_ni and integ_inv in Magic (the macro takes both from their extracted layouts), and runs
`signoff sim` of osc at tt with no mismatch samples. It prints every figure of the bench (the
frequency, THD and peak of each pin, the quadrature error, the supply current, the envelope's
settling, vk's ripple, each pin's mean and trough and the centring trims) and the rows that
judge them. Like every `signoff sim` at a corner it also runs the bench at the other settings
that its rows name there: osc with both pins at 1.0 and at 1.6 V, and with the band pin high
for the second band's rows (one run each). The run folder is build/sim_osc_tt.

The tests, which are what CI runs:

    make test

It runs the project's own tests (pytest on the post scripts, the model's fit and the generated
files), prints signoff/pending, draws the core, and then runs the whole sign-off: `signoff run`
of integ_ni alone and of integ_inv alone (DRC, LVS, extraction and one row on each extracted
cell) and of the macro (every bench at tt, slow and fast, the 30 mismatch seeds, the model, the
planted faults and osc at tt in the second band). `.ci/run` installs make and the Python
packages where they are missing, runs `make test` with an empty HOME, fails on SIGNOFF FAIL or
SIGNOFF ERROR, and prints its wall minutes and CPU-minutes. Both commands work in a clone with nothing beside it: `signoff run`
compares the locked rows with ../shared/lock only where that folder exists.

## Tools

The project needs `signoff` (the project's sign-off, on PATH), ngspice 45, OpenVAF (which
compiles the Verilog-A model), Magic (which draws the core; signoff also runs Netgen and KLayout
for LVS and DRC), python3 and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that
failed is listed, with its reason, in signoff/pending, which `make test` prints.

## Make targets

| target | what it does |
|---|---|
| `make sim BENCH=NAME CORNER=tt\|slow\|fast` | one bench of signoff/evlogq.toml at one corner (osc, settle, tempco, loopstep, startup, ramp, enable, vce, servo_ac, loopgain, force, model) |
| `make seeds BENCH=osc [SEED=S]` | osc at tt with the 30 mismatch seeds of quad_mismatch at its 2 ns step, or with another draw (SEED=S: sample k at `.option seed=S·10000+k`) |
| `make seeds-table RUN=FOLDER` | the design notes' table of those seeds from a run folder |
| `make step-check` | osc at a 0.25 ns step at each corner (with its rows' other settings there: the load range's ends and the second band), the reference for the bench's own step |
| `make loop` | the amplitude loop's design benches (design/loop.toml: servo_ac, which runs the plant and the detector's block deck, and servo_ota_tb) at each corner on the schematic |
| `make plant-seeds` | the plant's growth rate at the servo's preset over 10 mismatch seeds (design/loop.toml) |
| `make blocks` | the block benches of peak_det, ptat_bias and centre at each corner (design/block_*.toml) |
| `make budget` | the DC-level budget under mismatch, one device at a time and then one device family over 10 seeds, on the schematic at tt (design/budget.toml; about 140 CPU-minutes) |
| `make ramp-fine` | the ramp bench at osc's step (design/ramp_fine.toml): THD, frequency, quadrature and peaks 30 us after each of five supply ramps with en tied to vdd, at each corner (about 150 CPU-minutes; not in CI's run, see Results) |
| `make band2` | the sign-off in both pilot bands: design/band2.toml, the first band's configuration (with the second band's rows at tt on osc) and every other binding row again in the second band (about 260 CPU-minutes; not in CI's run, see Results) |
| `make seeds-band2` | osc at tt in the second band with the 30 mismatch seeds of quad_mismatch |
| `make layout`, `make layout-png` | draw integ_ni and integ_inv; their pictures in doc/ |
| `make signoff` | the whole sign-off of integ_ni, integ_inv and the macro |
| `make vce-deck` | rewrite benches/vce.sp after a cell gains or loses an NPN |
| `make wire-loads` | rewrite the schematic blocks' wire loads after a block gains or loses a device |
| `make records`, `make plots` | the model's long records (doc/records.md) and the datasheet's plots |

## Verilog-A model

models/evlogq.va writes the macro as its equations: the two log-domain states on their
capacitors with each integrator's gain per unit bias and phase error, integ_inv's damping input,
the four-phase detector as a hold with its refresh ripple, servo_ota's transfer with its clamps,
lead and preset, the PTAT bias and its temperature law, and the pins as current sinks. It is
continuous in time (ddt on capacitors only), as OpenVAF requires. The command bench `model`
(benches/model.py) takes every parameter from block decks that it runs at the corner through the
corner's netlist (benches/model/: integ_inv, integ_inv_gd, integ_ni, ptat_bias, peak_det,
servo_ota; the integrators extracted), compiles the model with OpenVAF, runs it and the
transistors' frequency, and prints model.freq_err_pct, the model's settling after en and its
overshoot after loopstep's iamp step. It holds both bands (its pins are vdd vss en band iamp ioi
ioq; each band's capacitors from the cells at the corner), and its servo carries the doublet of
servo_ota's lead on Gm (design notes 157 and 159). Its loop balances within a few mV of the
transistors' vk (design note 159). The results table gives its figures. `make records` runs the long records on the model
(amplitude settling over iamp steps, a spectrum of over 2,000 cycles, frequency over temperature
and supply) and writes doc/records.md.

## Block diagram

```
 band ─────> [band_sel]   the band pin's receiver: bsw, every bank switch's gate (band or core off)
 en, iamp ──> [ptat_bias]  enable receiver, ΔVbe/rppd core (1:8), start-up, vcas0/vcas1 rails,
                  │        iamp input diode, iref (its buffered copy, the hold level), the I_DC line nref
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

From the clean clone's `.ci/run` of commit 74ede17 (rc 0, SIGNOFF OPEN, every miss pending; 48 wall
and 322.2 CPU-minutes, 145.4 seed units; design note 173), the ramp rows' THD from that commit's
`make ramp-fine`, in the first band, integ_ni and integ_inv extracted and
the other blocks on their schematics with wire loads; figures in brackets are from corners that
the row does not name.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| freq, freq_tt | 7.5 to 12.5 MHz | 9.431 | 7.907 | 11.41 | met |
| freq_tempco | ≤ 4 % | 2.025 | 2.352 | 1.837 | met |
| freq_low_temp, freq_high_temp (R16) | 7.5 to 12.5 MHz | 9.242, 9.560 | 7.602, 7.910 | 11.40, 11.75 | met |
| thd_i, thd_q | ≤ 1 % | 0.322, 0.488 | 0.260, 0.187 | 0.643, 0.778 | met |
| quad, quad_tt | ≤ 2 deg | 0.183 | 0.091 | 0.358 | met |
| quad_mismatch | ≤ 2 deg, 30 seeds at a 2 ns step | 27 of 30 seeds read a figure, all within 2 deg (0.002 to 0.640 deg); the three others fail on time: the envelopes of seeds 10, 12 and 30 still move by -4.76, -1.03 and -2.70% across the window (design note 172) | | | pending (the start's: start_trims; every netlist change redraws the seeds) |
| peak_i, peak_q | 34 to 46 uA | 42.09, 42.87 | 41.66, 42.40 | 43.03, 43.88 | met |
| thd_i_fast_1v0, thd_q_fast_1v0: fast with both pins at 1.0 V | ≤ 1 % |  |  | 0.629, 0.827 | met |
| quad_fast_1v0 | ≤ 2 deg |  |  | 0.349 | met |
| peak_i_fast_1v0, peak_q_fast_1v0 | 34 to 46 uA |  |  | 42.81, 43.65 | met |
| thd_i_slow_1v6, thd_q_slow_1v6: slow with both pins at 1.6 V | ≤ 1 % |  | 0.259, 0.185 |  | met |
| quad_slow_1v6 | ≤ 2 deg |  | 0.094 |  | met |
| peak_i_slow_1v6, peak_q_slow_1v6 | 34 to 46 uA |  | 41.79, 42.53 |  | met |
| env_settle (R23), env_settle_tt | ≤ 7 us | 4.80 | 5.37 | 5.37 | met |
| vk_ripple (R25) | ≤ 6 mV p-p | 2.40 | 3.79 | 2.38 | met |
| vref (R30, figure) |  | 0.620 | 0.607 | 0.643 | figure |
| vk_mean_v (R31, figure): the damping servo's output over the window (the model's 0.884 / 0.912 / 0.870) |  | 0.886 | 0.917 | 0.869 | figure |
| trim_i, trim_q (V8): converged centring trims, ln | -0.3 to 0.3 | -0.010, -0.015 | -0.036, -0.010 | -0.001, -0.012 | met |
| force_recover (R44): each state forced to either end of its window for 3 us, the envelope within 10% after | ≤ 10 us | 12 | 12 | 12 | pending (no case comes back within its 12 us segment: a saturated qt draws its trim, R36; design notes 142, 145 and 165) |
| settle | ≤ 10 us, slow |  | 2.84 |  | met |
| ramp_settle: vdd ramped from 0 V over 0.1, 1, 3, 5 and 7 us with en tied to it, both envelopes within 10% of final after the ramp's end, the worst ramp | ≤ 10 us | 2.766 | 3.011 | 2.438 | met (design notes 167, 170 and 172) |
| ramp_freq, ramp_quad, ramp_peak_i, ramp_peak_q (S2): osc's window 30 us after each tied ramp, at the ramp bench's 4 ns step, the worst ramp | as freq, quad, peak_i, peak_q | 9.320; 0.267; 42.07, 42.78 | 7.839; 0.136; 41.50, 42.25 | 11.23; 0.481; 43.01, 43.84 | met |
| ramp_thd_i, ramp_thd_q: the same at osc's step, `make ramp-fine` (design/ramp_fine.toml), not CI | ≤ 1 % | 0.322, 0.489 | 0.260, 0.188 | 0.643, 0.778 | met; pending ramp_thd (not in CI; design notes 171 and 173) |
| idd | ≤ 1.6 mA, tt | 0.505 |  |  | met |
| loop_overshoot: past the envelope's mean 4 to 6 us after the iamp step (not yet settled) | ≤ 25 % | 0.453 | 1.97 | 5.10 | met |
| supply_step (P10 to P12): the envelope's largest deviation after a 0.1 V step in 10 ns | ≤ 8 % | 3.86 | 3.15 | 5.68 | met (one phase of the step a corner; at slow 3.41 to 7.75% over eight phases on the tree before the release timer's change, design notes 163 and 167) |
| bias_start | ≤ 2 us | 0.903 | 1.135 | 0.746 | met |
| thd_i_stretch, thd_q_stretch | ≤ 0.5 % (stretch) | 0.322, 0.488 |  |  | met (stretch) |
| quad_stretch | ≤ 1 deg (stretch) | 0.183 |  |  | met |
| servo_pm (R10, R11, R18, R24, R38): plant and detector from their decks at the corner | ≥ 65 deg | 75.64 | 70.18 | 71.51 | met |
| servo_fc (R24) | ≥ 200 kHz | 278.1 | 316.4 | 265.8 | met |
| loop_pm (R38): the running loop's phase margin, a small sine in series with vk | ≥ 65 deg | 71.77 | 68.34 | 71.96 | met (servo_ota's lead across two Rd units, design notes 155, 157 and 163) |
| loop_fc (R38) | ≥ 200 kHz | 405.9 | 409.7 | 408.6 | met |
| npn_vce_max (R5) | ≤ 1.5 V | 1.379 | 1.420 | 1.301 | met |
| npn_vce_max_ramp (R5): through a 5 us supply ramp with en tied to vdd | ≤ 1.5 V | 1.298 | 1.352 | 1.261 | met |
| npn_vce_min (R5) | ≥ 0.3 V | 0.415 | 0.447 | 0.347 | met |
| npn_veb_rev | ≤ 1.2 V, fast | (0.525) | (0.195) | 0.532 | met |
| start_m (R4) | ≤ 0.65, slow |  | 0.568 |  | met |
| idd_disabled (R9) | ≤ 1 uA | 0.0065 | 0.0071 | 0.027 | met |
| iamp_disabled (R9) | ≤ 1.2 V | 0.726 | 0.810 | 0.622 | met |
| en_low (R6) | ≤ 1 uA at 0.3·vdd | (0.065) | 0.016 | 0.18 | met |
| en_high (R6) | 34 to 46 uA at 0.7·vdd | (42.2) | 41.7 | 43.3 | met |
| pin_spike (R15): every enable edge over 1.25·DC + AC peak | ≤ 1 | 0.906 | 0.919 | 0.854 | met |
| pin_ramp (R15): a 30 us tied supply ramp, over the same bound | ≤ 1 | 0.898 | 0.918 | 0.880 | met (the supply-good level, design notes 170 and 172) |
| pin_restart: pin I's mean after a re-enable over its DC | ≥ 0.9 | 0.993 | 0.967 | 0.996 | met |
| model_freq, model_freq_ends: model against transistors | ≤ 3 % | 0.105 | 0.014 | 0.203 | met |
| model_settle: the model's envelope within 10% after en | ≤ 10 us, tt | 1.29 |  |  | met |
| model_loop_overshoot: the model after loopstep's iamp step | ≤ 25 %, tt | 11.7 |  |  | met (the transistors' 0.45% past their mean 4 to 6 us after the step, not yet settled: pending model_overshoot) |
| integ_ni damping (R2), integ_ni alone, extracted | ≤ 0.5 deg | 0.350 | 0.356 | 0.232 | met |
| integ_inv ugf, integ_inv alone, extracted | 6.5 to 13.5 MHz | 9.06 | 7.715 | 11.14 | met |


The second band (band pin high): CI runs its rows at tt on osc (freq_band2_tt, thd_i_band2_tt,
thd_q_band2_tt, quad_band2_tt, peak_i_band2_tt, peak_q_band2_tt and env_settle_band2_tt, in
signoff/evlogq.toml); the rest stand in design/band2.toml, run by `make band2`. The table is
from `make band2` on commit a6b0cdf (note 138), not run whole on this tree, but where a figure
names its run: CI's on this tree, or one `signoff sim` a corner (notes 157, 158, 159 and 163):

| row (second band) | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| freq_band2, freq_band2_tt | 3.75 to 6.25 MHz | 4.798 | 4.011 | 5.821 | met |
| freq_tempco_band2 | ≤ 4 % | 2.04 | 2.36 | 1.87 | met |
| freq_low_temp_band2, freq_high_temp_band2 | 3.75 to 6.25 MHz | 4.700, 4.862 | 3.853, 4.010 | 5.814, 5.994 | met |
| thd_i_band2, thd_q_band2 | ≤ 1 % | 0.213, 0.339 | 0.183, 0.115 | 0.409, 0.504 | met |
| quad_band2 | ≤ 2 deg | 0.118 | 0.078 | 0.157 | met |
| quad_mismatch_band2 | ≤ 2 deg, 10 seeds | all 10 seeds read, 0.017 to 0.298 deg | | | met |
| peak_i_band2, peak_q_band2 | 34 to 46 uA | 40.73, 41.28 (CI) | 40.49, 41.05 | 41.56, 42.16 | met |
| the load range's other ends, second band | THD ≤ 1 %, quad ≤ 2 deg, 34 to 46 uA | | 0.182, 0.113; 0.079; 40.61, 41.17 (1.6 V) | 0.408, 0.556; 0.152; 41.35, 41.95 (1.0 V) | met |
| env_settle_band2, env_settle_band2_tt | ≤ 14 us | 4.87 (CI) | 12.61 (note 163) | 6.85 | met |
| vk_ripple_band2 | ≤ 6 mV p-p | 1.34 | 1.64 | 1.38 | met |
| settle_band2, start_m_band2 | ≤ 10 us, ≤ 0.65, slow | | 2.18, 0.544 | | met |
| idd_band2 | ≤ 1.6 mA, tt | 0.490 | | | met |
| loop_overshoot_band2: past the envelope's mean 8 to 12 us after the iamp step (not yet settled) | ≤ 25 % | 3.41 | 3.31 | 6.61 | met |
| servo_pm_band2, servo_fc_band2 | ≥ 65 deg, ≥ 100 kHz | 68.9, 110.5 | 70.3, 107.9 | 67.4, 116.7 | met |
| trim_i_band2, trim_q_band2 | -0.3 to 0.3 | -0.010, -0.005 | -0.036, -0.002 | -0.001, 0.000 | met |
| npn_vce_max_band2, npn_vce_min_band2, npn_veb_rev_band2 | ≤ 1.5 V, ≥ 0.3 V, ≤ 1.2 V | 1.391, 0.415 | 1.358, 0.447 | 1.242, 0.349, 0.509 | met |
| band_low, band_high: the band pin at 0.3·vdd and 0.7·vdd | 7.5 to 12.5, 3.75 to 6.25 MHz | | 7.901, 4.010 | 11.39, 5.814 | met |
| band_low_idd, band_high_idd: disabled, the pin at either level | ≤ 1 uA | | 0.017, 0.010 | 0.187, 0.156 | met |
| band_change_up, band_change_down: the band moved while enabled | ≤ 10 us to within 10% | 0.96, 1.12 | 1.15, 2.11 | | met |
| band_change_up_alive, band_change_down_alive: lowest envelope after the move over final | ≥ 0.5 | 0.94, 0.51 | 0.97, 0.88 | | met |
| model_freq_band2 | ≤ 3 %, tt | 0.451 (note 159, one unit of lead) | | | met |
| loop_pm_band2, loop_fc_band2 | ≥ 65 deg, ≥ 100 kHz | 72.27, 162.9 (note 157, one unit of lead) | 72.00, 155.9 | 71.93, 177.1 | met |
| pin_spike_band2, pin_restart_band2, bias_start_band2 | ≤ 1, ≥ 0.9, ≤ 2 us, slow | | 0.891, 1.005, 1.283 (note 158) | | met |

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the seven leaf blocks: ptat_bias, integ_inv, integ_ni, peak_det, servo_ota, centre, band_sel |
| layout/ | the Magic scripts of the drawn cells, and png.py, which renders their pictures |
| top/ | evlogq.spice, the macro |
| models/ | evlogq.va, the Verilog-A model (OpenVAF) |
| benches/ | the sign-off benches (plain ngspice decks) and their post scripts; benches/blocks/ holds block benches, benches/model/ the model bench's block decks, benches/records/ the records' decks |
| scripts/ | design aids that are not sign-off benches: the DC-level budget's post script, cases and tables (budget.py, budget_cases.py, budget_table.py), the schematic blocks' wire loads (wire_loads.py), the generator of benches/vce.sp (gen_npn_probe.py) and the seeds' table (seeds_table.py) |
| signoff/ | what CI runs: evlogq.toml (the macro, with the second band's rows at tt on osc), integ_ni.toml and integ_inv.toml (each drawn cell alone), the locked evlogq.limits.toml, pending |
| design/ | the configurations of the design runs, not part of CI's sign-off: band2.toml (make band2, both pilot bands), ramp_fine.toml (make ramp-fine, a tied power-up at osc's step), loop.toml (make loop, make plant-seeds), budget.toml (make budget) and block_*.toml (make blocks, and block_loss.toml's loop-loss bench) |
| tests/ | the project's own tests (pytest), tests/cases/ their inputs, tests/faults/ the planted faults |
| doc/ | datasheet (and plots.py, which draws its PNGs), records (generated by `make records`), interfaces, design notes, design review table |
