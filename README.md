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

Run the closed loop at the typical corner and print its figures (about 40 CPU minutes):

    make loop

Run the tests:

    make test

Both commands set up the Python environment in `build/venv` first. `make signoff` runs the whole sign-off, as CI does, and `make behavioural` runs the loop on its behavioural stand-ins alone.

## Results

The specification's rows and the state of each. Every figure is schematic and names the run that made it. `signoff/pending` lists every row that is not met yet, with its reason.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| ring_low | at most 2.5 GHz | 1.882 | 1.583 | 2.379 | ring bench (`benches/ring.sp`) |
| ring_high | at least 3.5 GHz | 4.561 | 3.692 | 5.686 | ring bench |
| band_overlap | at least 5% | 8.22 | 6.07 | 7.69 | ring bench |
| dtc_range | at least 400 ps | 540.5 | 638.2 | 451.6 | DTC testbench without mismatch (`benches/blocks/dtc.sp`); the row's mismatch bench is not built |
| dtc_inl | at most 2 ps | 0.82 | 0.88 | 0.64 | DTC testbench without mismatch; as above |
| lock_typical, lock | locked | not yet | not yet | not yet | the ten-cycle run on transistors alone has no operating point yet |
| static_error, ref_spur, power, out_swing | | not yet | not yet | not yet | as above |
| jitter, supply_jitter, lock_time, frac_spur | | not yet | not yet | not yet | the model is not built |
| model_agreement | | not yet | | | the model is not built |
| logic rows and slack | | not yet | | | the logic bench and the flow are not built |

The closed loop has been run on its behavioural stand-ins (`make behavioural`, every block a stand-in): it locks at N = 24.3 with 15.8 ps of static error (5.6 CPU minutes), and the plot of that run is `doc/lock_behavioural.png`. The loop bench itself makes a settling run in which the ring, V-to-I, prescaler and counters are stand-ins fitted to the ring's transistors at that corner, and every other block is transistors. Before it, the bench fits the stand-in ring to three short runs of the transistor ring in the preset band, presets the DTC gain from the DTC's delay at codes 0 and 255 on transistors, and aligns the sampling edge with a short open-loop run so that the loop starts 0.2 ring periods away from lock. That run takes about 4.5 CPU seconds for each simulated nanosecond at typical, so the full 1.27 us run (`make loop-settle`) takes about 95 CPU minutes, and CI runs it with a 150 ns settling time under the names `settle_*`. The deck with every block on transistors finds no DC operating point in ngspice yet (`doc/design_failures.rst`), so the ten-cycle run on transistors alone, which the rows of the loop bench need, is not made (`make loop-transistor` tries it).

The tuning curves of the ring bench at three corners are in `doc/ring_tuning.png`. Each block's own testbench results are in its note in `doc/notes/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One leaf subcircuit a file, and the top level `yardsynth.spice` |
| `benches/` | The ring bench, block testbenches (`blocks/`), behavioural stand-ins (`behavioural/`) and the d_cosim wrappers (`cosim/`) |
| `rtl/` | SystemVerilog of the fractional accumulator and its gain path |
| `model/` | Measurements of the loop bench |
| `scripts/` | Tcl drivers of the benches, and plot scripts |
| `signoff/` | The specification's limits (a locked copy), the sign-off configuration and the pending list |
| `doc/` | Design review, block notes, design failures and plots |
| `tests/` | Unit tests, with their inputs in `tests/cases/` |
