# puctapline

puctapline is a four-tap travelling-wave transversal equalizer, a hard macro in IHP SG13G2 for the
receive side of a 10 Gb/s multimode-fiber link. The input travels down a 100 ohm differential LC
ladder and is picked off every 25 ps by four Gilbert gain cells, whose weights come from
constant-sum current DACs (5 bits plus sign). The cells drive a second ladder that runs the other
way, so tap k reaches the output k x 50 ps after tap 0: a fractionally spaced FIR filter that
undoes modal dispersion. A bias block and a small sequencer power the macro down between bursts
and raise `ready` once every tap gain has settled.

```
               25 ps      25 ps      25 ps      25 ps
 in_p/n ──► ─────────┬──────────┬──────────┬──────────┬──► 45.5 ohm rppd to vti
                     │          │          │          │
                  gilbert0   gilbert1   gilbert2   gilbert3 ◄── dac0..3 ◄── w0..w3[4:0], s[3:0]
                     │          │          │          │
out_p/n ◄── ─────────┴──────────┴──────────┴──────────┴── 12.5 ps ── 50.5 ohm rppd to vcc
               25 ps      25 ps      25 ps      25 ps

 iref ──► bias ──► tap and DAC currents, vti, vec, bias_ok
 clk, rst_n, en, bias_ok ──► sequencer ──► bias_en, tap_en, ready
```

## Results

Every figure below is from the sign-off run of commit c27739c (`signoff run
signoff/puctapline.toml`, run outside CI on this machine), except the startup rows at every corner
and the reference rows at fast, which are from `signoff sim` of their benches at commit 3460133,
after the startup bench's ramp case was lengthened and the reference bench got its shunt. The
drawn gilbert's own row is from `signoff run signoff/gilbert.toml` at commit e53dde2, and the
drawn dac's from the CI run of commit 52a668d. The gilbert and dac cells are drawn and extracted
(capacitance only, parallel MOS units folded); the ladders and bias block are schematic. "Worst"
is the worst value over the corners the specification names for the row. The model, the eye
bench, the sequencer's own bench and flow are not built yet; their rows stand in
signoff/pending, which `signoff run` prints. The crossed corners are in "Crossed corners", the
record that `make crossed` writes.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Residual ISI, 5 dB Gaussian channel, whole macro, typical | at most 2 dB | 0.18 dB | typical | met |
| Residual ISI, whole macro, every corner | at most 2 dB | 0.22 dB | slow_hot (0.16 to 0.22) | met |
| Channel ISI at the filter input | 4.95 to 5.05 dB | 4.985 dB | fast (4.985 to 4.992) | met |
| Group delay spread at 5 GHz, weights of a quarter scale and more | at most 2 ps | 0.91 ps | slow | met |
| Tap bandwidth into its ladder load | at least 7 GHz | 29.3 GHz | slow_hot | met |
| Group delay ripple of any tap, 1 to 6 GHz (own row) | at most 40 ps | 36.9 ps | slow_hot (11.3 to 36.9) | met |
| Full-weight gain change at 400 mVppd, 1 GHz | within 1 dB | -0.046 dB | fast | met |
| Zero-weight feedthrough, 20 mismatch samples | at most -30 dB | -31.5 dB | typical | met |
| Largest npn13G2 V_CE at 3.465 V | at most 1.5 V | 1.488 V | slow (quad at release) | met |
| Largest port reflection, 0.1 to 100 GHz | at most 0 dB | -0.0096 dB | fast, 0 C | met |
| Ready after release | at most 200 ns | 173 ns | every corner | met |
| Tap gain error at ready | at most 1% | 0.096% | slow_hot | met |
| Bias error after a supply ramp and after release | at most 1% | 0.070% | slow_hot (ramp) | met |
| Tap gain error after a supply ramp (own row) | at most 1% | 0.095% | slow_hot | met |
| Gain error when a lost reference comes back (own row) | at most 1% | 0.098% | slow_hot | met |
| Power, all taps at full weight | at most 150 mW | 116 mW | typical | met |
| Supply detector trip, 20 samples at each corner, inside the taps' window (own rows) | per corner | 3.037 to 3.105 V at slow, edge 3.017 V | every corner | met (detector bench, schematic bias) |
| Power-down current at 85 C (stretch) | at most 10 uA | 41.5 uA | fast | missed (stretch row, gates nothing) |
| Drawn gilbert: DRC, LVS, tap bandwidth on its own bench | at least 7 GHz | 29.5 GHz | slow_hot | SIGNOFF PASS |
| Drawn dac: DRC, LVS, difference current at the end of the wake window | at most 1% | 0.0001% | every corner | SIGNOFF PASS |

The drawn cells, from `make layout` (build/gds, pictures in doc/):

| Cell | Size | Devices drawn | Extracted wiring |
|---|---|---|---|
| gilbert | 168.8 x 115.4 um | 200 npn13G2, 183 MOS fingers, 3 rppd, 1 cap_cmim | 1220 fF |
| dac | 69.7 x 167.0 um | 210 MOS units and 40 dummies | 2061 fF |

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| in_p, in_n | in | line | Input ladder, 100 ohm differential, common mode vti |
| out_p, out_n | out | line | Output ladder, 100 ohm differential into 50 ohm per side to vcc |
| vti | out | 3.3 V | Input termination voltage, about vcc - 0.75 V in operation and vcc in power-down |
| iref | in | 3.3 V | Reference current, 100 uA into the macro |
| en | in | 1.2 V | 1 releases power-down, 0 powers down |
| clk | in | 1.2 V | Sequencer clock, 156.25 MHz |
| rst_n | in | 1.2 V | Asynchronous reset of the sequencer, active low |
| w0..w3[4:0], s[3:0] | in | 1.2 V | Weight magnitude and sign of each tap, static |
| ready | out | 1.2 V | 1 when every tap gain is within 1% of final |
| vcc, vddd, gnd | supply | | 3.135 to 3.465 V analog, 1.08 to 1.32 V digital |

A tap's weight is (-1)^s x k/32 for code k = 0 to 31. Code 0 of either sign gives equal DAC
currents and closes the zero switch across the quad bases.

## Getting started

The machine needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, KLayout 0.30 with the
kit's PCells, Magic and netgen (used by signoff), Icarus Verilog 13 and Python 3.11; pip brings
numpy, scipy, gdstk, matplotlib and pytest into .venv. Two commands do all the set-up:

    make filter    # the main job: draws and extracts the core, equalizes the 5 dB channel at typical
    make test      # pytest, then signoff run on each configuration in signoff/

`signoff` is a required tool: it is the project's sign-off, and the last line of its output
decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list in signoff/pending, which `signoff run` prints.

| Target | What it does |
|---|---|
| `make layout` | draws gilbert and dac (layout/*.py), signs each off in its own configuration (DRC, LVS, extraction and its row), and writes doc/gilbert-layout.png and doc/dac-layout.png |
| `make extracted` | extracts the drawn cells and folds their parallel MOS units (build/folded), the netlists that the macro benches simulate |
| `make size` | prints every device size with its reason, and writes spice/ladder_sizes.sp: the ladder MIMs from the extracted gilbert's pin load at slow and the termination lengths |
| `make crossed` | runs each block's shortest bench once at the crossed corners (benches/crossed.toml), outside CI, into doc/crossed-corners.md; `CROSSED=bench` runs one bench again |
| `make tap CORNER=slow` | sweeps tap 1 over every code and both signs and records the results in doc/ |
| `make wake CORNER=slow` | runs the wake bench at one corner |
| `make fit`, `make eye`, `make flow` | not built yet (signoff/pending) |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | gilbert, dac and bias (the leaf cells), ladder and filter, and the generated ladder sizes |
| layout/ | gdstk scripts of the drawn cells, the kit-cell helpers, the netlist folding and the layout pictures |
| rtl/ | sequencer |
| benches/ | ngspice decks, one per bench, and the shared macro fixture |
| puctapline/ | sizing, measurements and the filter bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases of the measurements, and the planted faults |
| doc/ | design notes, design review, recorded sweeps |
