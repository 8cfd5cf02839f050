# yardsynth

yardsynth is a fractional-N sub-sampling PLL on IHP SG13G2. It multiplies a 125 MHz reference to 2.5 to 3.5 GHz and clocks a 2.5 to 3.5 GS/s ADC through a CML output into 100 Ohm differential and 150 fF a side. An ECL digital-to-time converter (DTC) on npn13G2 delays each reference edge by the fractional residue of a first-order accumulator, and the delayed edge samples a three-stage HBT CML ring directly through a plain sampling phase detector (CMOS switch, hold capacitor and transconductor). A divider-based frequency-locked helper brings the ring near the channel and then goes idle.

```
REF ─► refbuf ─► DTC ─► sampling clock ─┬─► sampler ─► Gm ─► loop filter ─► vtoi ─► ring ─► ring buffer ─┬─► output buffer ─► OUTP/OUTN
         │        ▲ code                 │      └─► comparator ─► sign ─► logic                            ├─► sampler input
         │ clk    │                      └─► PFD ◄─ counters ◄─ prescaler ◄─────────────────────────────────┘
         └─► logic┴─► band, ratio, enables    └─► CP ─► loop filter
bias ─► regulator (VREG) ─► ring, ring buffer
```

## Quick start

You need a machine with ngspice 45, Icarus Verilog 13 with ngspice's d_cosim library, Yosys, Tcl, Python 3 with venv, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`. `signoff` is a tool that this project needs and does not contain. Its last line is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner and print its figures (about 60 CPU minutes):

    make loop

Run the tests:

    make test

Both commands set up the Python environment in `build/venv` first. `make signoff` runs the whole sign-off, as CI does. `make logic` runs the logic bench and the reset test, `make dtc` the DTC bench with mismatch, and `make behavioural` the loop on its behavioural stand-ins alone.

## Results

The specification's rows and the state of each. Each figure names the run that made it and is schematic unless it says model. `signoff/pending` lists every row that is not met yet, with its reason.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| ring_low | at most 2.5 GHz | 1.934 | 1.633 | 2.457 | ring bench (`benches/ring.sp`), before the last change of the ring buffer's branch A loads |
| ring_high | at least 3.5 GHz | 4.800 | 3.859 | 6.012 | ring bench, as above |
| band_overlap | at least 5% | 9.07 | 7.44 | 8.17 | ring bench, as above |
| dtc_range | at least 400 ps | 531 to 546 | 621 to 645 | 446 to 456 | DTC bench with mismatch (`benches/dtc.sp`), five samples |
| dtc_inl | at most 2 ps | 0.61 to 1.29 | 0.54 to 1.96 | 0.73 to 1.42 | DTC bench with mismatch, five samples |
| lock_typical, lock | locked | 1 | 0 | 1 | loop bench, settling run and transistor run; at slow the settling run locks, and the transistor run's phase error wanders and its correction sign reads wrong |
| static_error | at most 20 ps | 13.0 | 9.1 | 12.2 | loop bench, transistor run |
| ref_spur | at most -35 dBc | -50.6 | -53.9 | -47.4 | loop bench, transistor run |
| power | at most 50 mW | 42.2 | | | loop bench, transistor run, without the logic's cells |
| out_swing | at least 400 mVppd | 610 | 528 | 648 | loop bench, transistor run |
| model_agreement | at most 20% | not yet | not yet | not yet | the transistor run records the step response, and the loop bench does not yet compare it with the model |
| jitter | at most 9 ps rms | 33.4 | 39.1 | 31.0 | model bench (`scripts/model.tcl`), model estimate from .noise and impulse sensitivity, worst channel |
| supply_jitter | at most 8 ps pk-pk | 4.44 | 6.53 | 2.92 | model bench, model fed by the ripple transient |
| lock_time | at most 40 us | 19.8 | 18.8 | 18.7 | model bench, the logic's RTL around the model's plant |
| frac_spur (stretch) | at most -40 dBc | -35.8 | -32.3 | -41.5 | model bench, model |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 of 23 | | | logic bench (`tb/`, model plant at typical) |
| reset_test | 0 unknown bits | 0 | | | reset test in Icarus |
| setup_slack, hold_slack, route_violations | | not yet | | | the OpenROAD flow is not built |

The fast loop figures come from a run made before the last change of the ring buffer's branch A loads and the comparator's firing delay, and the ring bench figures from runs before the branch A change. On the present circuits the fast settling run stops at 478 ns with a time step too small in the ring buffer's branch A pair (sign-off run in CI), so the loop bench prints no figure at fast and its rows stay in `signoff/pending`.

The loop bench makes two runs in turn at each corner, as the specification allows. It first measures the DTC's delay at codes 0 and 255 for the preset gain, fits the ring in its preset band on a deck of its own, and seeds the operating point of the whole transistor deck from three partial decks. Two short open-loop runs of the whole deck, at the channel voltage plus and minus 50 mV, then give the ring's frequency and gain as the whole deck loads it. The settling run uses a behavioural ring, V-to-I and dividers fitted to those runs, with every other block on transistors and the accumulator co-simulated from its RTL. It starts 0.2 ring periods from lock, settles for 600 ns and judges lock over the next 32 reference cycles (`settle_locked`). The transistor run has every block on transistors. It starts from the whole deck's operating point at the settled filter voltage and phase offset, runs ten reference cycles for the divider count, the sign of the correction, static error, spur, power and swing, and then steps REF's phase by 20 ps and records 30 cycles for the model comparison. `locked` is 1 when the settling run locked and the transistor run shows the right count and a correction of the right sign.

| Corner | Settling run | Transistor run | Whole bench | Run |
|---|---|---|---|---|
| typical | 26.8 | 24.2 | 63.1 | `make loop-transistor` at typical, on the sign-off's circuits |
| slow | 25.6 | 23.2 | 61.8 | `make loop-transistor` at slow, on the sign-off's circuits |
| fast | 29.4 | 32.2 | 72.0 | `make loop-transistor` at fast, before the last change of the ring buffer and comparator |

The CPU minutes above are each run's own, from the shell's `times`, and the whole bench adds the DTC, ring, seed, operating-point, fit and alignment runs, some of which run side by side. CI runs the three corners side by side. A whole `.ci/run` took about 77 minutes on 8 cores, 71 of them in the sign-off, which is over the 75 minutes aimed at; the loop bench's two runs in turn at each corner are the longest part.

The lock transient of the typical settling run is in `doc/lock_settle_typical.png`, and that of the all-behavioural loop in `doc/lock_behavioural.png`. The tuning curves of the ring bench at three corners are in `doc/ring_tuning.png`. Each block's own testbench results are in its note in `doc/notes/`, the logic's register map and bench in `doc/notes/logic.rst`, and the model in `doc/notes/model.rst`. The design review and the failures met on the way are in `doc/design_review.rst` and `doc/design_failures.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One leaf subcircuit a file, and the top level `yardsynth.spice` |
| `benches/` | The ring and DTC benches, block testbenches (`blocks/`), behavioural stand-ins (`behavioural/`) and the d_cosim wrappers (`cosim/`) |
| `rtl/` | SystemVerilog of the logic: sequencer, band search, DTC gain calibration, fractional accumulator, lock detection and registers |
| `tb/` | The logic bench (cocotb on Icarus, around the model's plant) and the reset test |
| `model/` | The phase-domain model and the measurements of the loop and DTC benches |
| `scripts/` | Tcl drivers of the benches, and plot scripts |
| `signoff/` | The specification's limits (locked copies), the sign-off configuration and the pending list |
| `doc/` | Design review, block notes, design failures and plots |
| `tests/` | Unit tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
