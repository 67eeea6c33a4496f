# evlogq

evlogq is a quadrature current-mode oscillator hard macro for an optical-link transceiver on IHP
SG13G2. It delivers two class-A sink currents, I and Q, 90 degrees apart (Q lags I) near 10 MHz,
80 uA DC and 40 uA peak each, from a 2.5 to 3.0 V rail over -40 to 105 C. It is a log-domain loop
of two lossless npn13G2 integrators, biased by a delta-Vbe/rppd PTAT current so that
w0 = ln(8)/(R·sqrt(C1·C2)) follows R times C rather than temperature, with an amplitude servo.
There is no logic: the enable is a pin with a transistor-level receiver, so no logic bench, reset
test or digital flow applies.

## Block diagram

```
 en, iamp ──> [ptat_bias]  enable receiver, ΔVbe/rppd core (1:8), start-up, vcas0/vcas1 rails,
                  │        iamp input diode = iref
                  │  enb pg pc nc vcas0 vcas1 iref ──> every block
                  v
        ┌──────── ab = V(c1) + Vbe(I_B) (q2, a diode from c1) ──────────────┐
        │                                                                   v
 [integ_inv]  C1·V_T·dI_I/dt = I_B·(I_DC − I_Q) + I_I·I_d(vk)     [integ_ni]  C2·V_T·dI_Q/dt = I_B·(I_I − I_DC)
   │   │   ^    input diode carries 2·I_DC − I_Q                    │   │    │
   │   │   └──────────────── ba: copy of I_Q (sink) ─────────────────┘   │    │
   │   └─ ×8 pin stage ──> ioi                         ×8 pin stage ──> ioq  │
   └─ deti ──────────────> [peak_det] <──────────────────────── detq (load only)
                            vpk: AC crest of I; vref: replica of I_DC/2
                              v
                         [servo_ota] ── vk ──> integ_inv's damping input (zero near nc)
```

Each leaf block is one hand-written SPICE subcircuit in cells/, with the reasons for its sizes
beside its devices; top/evlogq.spice joins them. The ports between blocks are described in
doc/interfaces.md, the design failures met so far in doc/design-notes.md, and the design
reviews' findings with the runs that cover them in doc/design_review.rst.

## Results

@RESULTS@

## Tools

The project needs `signoff` (the project's sign-off, on PATH), ngspice 45 and the IHP SG13G2 kit
under $PDK_ROOT, with python3 (numpy, matplotlib, pytest). The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is
listed, with its reason, in signoff/pending, which CI prints.

## Set-up and use, on a fresh machine

The main job, one simulation of the osc bench at the typical corner (it installs the Python
packages it needs first):

    make sim BENCH=osc CORNER=tt

The tests: the project's own tests, the pending list, then the whole sign-off of integ_ni alone
and of the macro (what CI runs, through .ci/run):

    make test

.ci/run installs the Python packages (and make, if missing), runs `make test` with an empty HOME,
and fails on SIGNOFF FAIL or ERROR.

Other targets: `make sim BENCH=NAME CORNER=tt|slow|fast` for any bench of signoff/evlogq.toml
(osc, settle, tempco, loopstep, startup, enable, vce, servo_ac), `make seeds BENCH=osc` for the 30
mismatch seeds, `make loop` for the amplitude loop's design benches (plant, servo_ac) at every
corner, `make blocks` for the block benches of peak_det and ptat_bias, `make signoff`, and
`make vce-deck` after a cell gains or loses an NPN (benches/vce.sp is generated).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the five leaf blocks: ptat_bias, integ_inv, integ_ni, peak_det, servo_ota |
| top/ | evlogq.spice, the macro |
| benches/ | the sign-off benches (plain ngspice decks) and their post scripts; benches/blocks/ holds block benches |
| signoff/ | evlogq.toml (the macro), integ_ni.toml (integ_ni alone), the locked evlogq.limits.toml, loop.toml and block_*.toml (design benches, not part of the sign-off), pending |
| tests/ | the project's own tests (pytest), tests/cases/ their inputs, tests/faults/ the planted faults |
| doc/ | interfaces, design notes, design review table |
