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

Run the closed loop at the typical corner and print its figures (60 CPU minutes in the settling and transistor runs at typical in the CI run, which go side by side, and about 70 minutes of wall time beside the rest of the sign-off):

    make loop

Run the tests:

    make test

Both commands set up the Python environment in `build/venv` first. `make signoff` runs the whole sign-off, as CI does. `make logic` runs the logic bench and the reset test, `make dtc` the DTC bench with mismatch, `make behavioural` the loop on its behavioural stand-ins alone, `make crossings` each block's shortest testbench at the crossings of process, supply and temperature (about 110 CPU minutes), and `make tempsweep` the ring's band picked at one end of the temperature range and held at the other.

## Results

The specification's rows and the state of each. Each figure names the run that made it and is schematic unless it says model. `signoff/pending` lists every row that is not met yet, with its reason.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| ring_low | at most 2.5 GHz | 1.967 | 1.640 | 2.491 | ring bench (`benches/ring.sp`), CI run |
| ring_high | at least 3.5 GHz | 4.820 | 3.895 | 6.024 | ring bench, CI run |
| band_overlap | at least 5% | 7.97 | 6.75 | 7.26 | ring bench, CI run |
| dtc_range | at least 400 ps | 534 to 556 | 609 to 644 | 453 to 469 | DTC bench with mismatch (`benches/dtc.sp`), five samples, CI run |
| dtc_inl | at most 2 ps | 0.57 to 1.06 | 0.67 to 1.22 | 0.52 to 1.21 | DTC bench with mismatch, five samples, CI run |
| lock_typical, lock | locked | 1 | 1 | 1 | loop bench (`scripts/loop.tcl`): settling runs locked at every corner from 0.2 ring periods and +300 ppm off, and every transistor run shows the right divider count and correction sign, CI run |
| static_error | at most 20 ps | 3.25 | 10.89 | 1.81 | loop bench, transistor run, cycles 25 to 32 (drift -0.24, -1.56 and -0.47 ps), CI run |
| ref_spur | at most -35 dBc | -61.3 | -64.5 | -52.9 | loop bench, transistor run, CI run |
| power | at most 50 mW at typical | 42.5 | (36.2) | (50.4) | loop bench, transistor run, CI run, without the logic's cells; the specification sets power at typical only |
| out_swing | at least 400 mVppd | 609 | 531 | 675 | loop bench, transistor run, CI run |
| model_agreement | at most 20% | 22.2 | 12.2 | 6.1 | loop bench, transistor run against `python -m model.step compare`, CI run (`signoff/pending`) |
| loop_vce_max, loop_vcev_max, loop_lv_max (project rows) | at most 1.6, 2.2 and 1.6 V | 1.39, 1.87, 1.48 | 1.28, 1.81, 1.51 | 1.48, 2.01, 1.59 | loop bench, every device of the whole transistor deck through the transistor run (`model/devicelimits.py`), CI run |
| jitter | at most 9 ps rms | 5.32 | 8.27 | 4.46 | model bench (`scripts/model.tcl`), model estimate from .noise and impulse sensitivity, worst channel, CI run |
| jitter_stretch (stretch) | at most 7 ps rms | 5.32 | 8.27 | 4.46 | model bench, as above |
| supply_jitter | at most 8 ps pk-pk | 3.73 | 4.79 | 2.63 | model bench, model fed by ripple transients with every block's VDDA rippled at once, CI run |
| lock_time | at most 40 us | 19.72 | 19.78 | 19.73 | model bench, the logic's RTL around the model's plant, CI run |
| frac_spur (stretch) | at most -40 dBc | -35.6 | -31.7 | -43.7 | model bench, model, CI run |
| railramp_start (project rows) | at most 200 ns | 67.8, 46.0, 0 | void | void | rail-ramp bench (`benches/railramp.sp`), start-up after both rails are within 5% on 1 ns, 100 ns and 10 us ramps, CI run; the slow and fast runs stopped (`signoff/pending`) |
| railramp_settle (project rows) | at most 2 us | 1.38, 1.36, 0.10 | void | void | rail-ramp bench, VREG within 1% after both rails are within 5%, same ramps, CI run |
| railramp_ring (project rows) | at least 0.2 V | 0.480, 0.480 | void | void | rail-ramp bench, ring swing after the 1 ns and 100 ns ramps, CI run |
| railramp_vce_max, railramp_vcev_max, railramp_lv_max (project rows) | at most 1.6, 2.2 and 1.6 V | 2.50, 2.41, 2.24 | void | void | rail-ramp bench, every device of its netlist over its three ramps (`model/devicelimits.py`), CI run |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 of 53 | | | logic bench (`tb/`, model plant at typical and, for the PFD's clr cases and the channels just outside 2^-6 of an integer, at the band laws of typical, fast and slow_cold), CI run |
| reset_test | 0 unknown bits | 0 | | | reset test in Icarus, CI run |
| setup_slack, hold_slack, route_violations | | not yet | | | the OpenROAD flow is not built |

"CI run" is the `.ci/run` on a clean clone of the commit named in the last paragraph of this section. The model bench's crossover is 2.52, 1.78 and 1.86 MHz at the channel with 59.7, 58.9 and 54.9 degrees of phase margin (typical, slow, fast, model). It fell from 2.98, 2.60 and 2.91 MHz when the sampler got its hold capacitors, which lowered Kd (1.08 uA/rad at slow), and the lower loop gain raised the jitter at slow from 6.81 to 8.27 ps (`doc/notes/sampler.rst`, `doc/notes/model.rst`).

The loop bench makes two runs side by side at each corner, as the specification allows. Its decks are templates in `benches/loop/`, and `scripts/loop.tcl` runs them in sequence. It first measures the DTC's delay at codes 0 and 255 for the preset gain, fits the ring in its preset band on a deck of its own, and seeds the operating point of the whole transistor deck from three partial decks. Beside these runs, the model bench's loop part (`scripts/model.tcl -part loop`) extracts the model's plant from block runs at the same corner. Two short open-loop runs of the whole deck, at the channel voltage plus and minus 50 mV, then give the ring's frequency and gain as the whole deck loads it. The settling run uses a behavioural ring, V-to-I and dividers fitted to those runs, with every other block on transistors and the accumulator co-simulated from its RTL. It starts with the sampling edge 0.2 ring periods from lock and the filter 300 ppm above the channel's voltage, prints both starting errors (`settle_start_error_ps`, `settle_start_ppm`) and fails when the start already meets the lock test. It settles for the model's time to meet the lock test from that start, with 50% margin and at least 400 ns, and judges lock over the next ten reference cycles (`settle_locked`). The transistor run has every block on transistors. It starts from the whole deck's operating point at the whole deck's fitted channel voltage, where the settling run's stand-in settles too, with its sampling edges aligned by a short open-loop run, so it does not wait for the settling run. Its own loop moves to its own static phase offset before the static window. It takes spur, power and swing from its cycles 2 to 11, and steps REF's phase by 20 ps before its cycle 33. `static_error_ps` is the mean of cycles 25 to 32, and the run fails when the two halves of that window differ by more than 2 ps (`static_drift_ps`). The step is recorded for 12 cycles. The run also prints the largest collector-to-emitter voltage of every npn13G2 and npn13G2v and the largest voltage across any two terminals of every thin-oxide MOS in its netlist (`vce_max_v`, `vcev_max_v`, `lv_max_v`, from `model/devicelimits.py`). `locked` is 1 when the settling run locked and the transistor run shows the right count and a correction of the right sign. `model_error_pct` is the largest difference over the 12 step cycles between the transistor run and the model's plant on the same step, in percent of the step. REF rests at its mean level through the operating point, so that the reference buffer's AC coupling starts balanced, and comes from a B-source without breakpoints. The settling run uses trap slightly damped (`xmu=0.4`), and the transistor runs keep plain trap, because the damping moves the transistor ring's frequency by about 2%.

| Corner | Settling run | Transistor run | Run |
|---|---|---|---|
| typical | 24.0 | 36.0 | loop bench in CI |
| slow | 28.7 | 33.2 | loop bench in CI |
| fast | 34.3 | 47.9 | loop bench in CI |

The CPU minutes above are each run's own, from the shell's `times`. The whole bench adds the DTC, ring, seed, operating-point, fit, alignment and model-part runs, some of which run side by side. The model bench runs its decks at a lower scheduling priority, so that the loop bench's chain, the longest in the sign-off, keeps its cores.

The lock transient of the typical settling run is in `doc/lock_settle_typical.png`, and that of the all-behavioural loop in `doc/lock_behavioural.png`. The tuning curves of the ring bench at three corners are in `doc/ring_tuning.png`. Each block's own testbench results are in its note in `doc/notes/`, the logic's register map and bench in `doc/notes/logic.rst`, and the model in `doc/notes/model.rst`. The design review and the failures met on the way are in `doc/design_review.rst` and `doc/design_failures.rst`.

The CI run is `.ci/run` on a clean clone of commit ced93dc with an empty HOME, which took 89.3 minutes on 8 cores (68.4 minutes of spec items and 18.7 of faults), within the 90 minutes that CI must keep to but with almost no margin; the loop bench ended 67 to 71 minutes into the run. The runs on 370887e and 623be30, whose decks are the same, took 105.8 and 104.5 minutes, and their loop runs cost 20 to 29% more CPU time than these (`doc/design_failures.rst`, "Sign-off over its 90 minutes"). The two loop runs of a corner together took 60 to 82 CPU minutes, over the 50 that the loop bench aims at.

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
