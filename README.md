# evlogq

evlogq is a quadrature current-mode oscillator hard macro for an optical-link transceiver on
IHP SG13G2. It delivers two class-A sink currents, I and Q, 90 degrees apart (Q lags I) at
10 MHz, 80 uA DC and 40 uA peak each, from a 2.5 to 3.0 V rail over -40 to 105 C. It is a
log-domain loop of two lossless npn13G2 integrators, biased by a delta-Vbe/rppd PTAT current so
that w0 = ln(8)/(R·sqrt(C1·C2)) follows R times C rather than temperature, with an amplitude
servo. There is no logic: the enable is a pin with a transistor-level receiver.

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
   └─ deti ──────────────> [peak_det] <──────────────────────── detq ───────┘
                            vpk (held crest), vref (replica of 1.5·I_DC)
                              v
                         [servo_ota] ── vk ──> integ_inv's damping transconductor
```

Each leaf block is one hand-written SPICE subcircuit in cells/, with the reasons for its sizes
beside its devices; top/evlogq.spice joins them. The ports between blocks are described in
docs/interfaces.md, the design failures met so far in docs/design-notes.md, and the design
review's findings with the runs that cover them in docs/review.md.

## Results

RESULTS_TABLE

## Tools

The project needs `signoff` (the project's sign-off, on PATH), ngspice 45 and the IHP SG13G2 kit
under $PDK_ROOT, with python3. The last line of `signoff run` is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in
signoff/pending, which CI prints.

## Set-up and use, on a fresh machine

The main job, the osc bench at the typical corner (installs the Python packages it needs first):

    make sim BENCH=osc CORNER=tt

The tests: the project's own tests, the pending list, then the whole sign-off of integ_ni alone
and of the macro (what CI runs, through .ci/run):

    make test

CI_TIME

Other targets: `make sim BENCH=NAME CORNER=tt|slow|fast` for any bench of signoff/evlogq.toml
(osc, settle, tempco, enable, vce), `make signoff`, and `make vce-deck` after a cell gains or loses
an NPN (benches/vce.sp is generated).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | the five leaf blocks: ptat_bias, integ_inv, integ_ni, peak_det, servo_ota |
| top/ | evlogq.spice, the macro |
| benches/ | the sign-off benches (plain ngspice decks) and their post scripts; benches/blocks/ holds the block benches used while designing |
| signoff/ | evlogq.toml (the macro), integ_ni.toml (integ_ni alone), the locked evlogq.limits.toml, pending |
| tests/ | the project's own tests (pytest), tests/cases/ their inputs, tests/faults/ the planted faults |
| docs/ | interfaces, design notes, review table |
