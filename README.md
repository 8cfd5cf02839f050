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

Run the closed loop at the typical corner and print its figures:

    make loop

Run the tests:

    make test

Both commands set up the Python environment in `build/venv` first. `make signoff` runs the whole sign-off, as CI does, and `make behavioural` runs the loop on its behavioural stand-ins alone.

## Results

RESULTS_TABLE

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
