# puctapline

puctapline is a four-tap travelling-wave transversal equalizer, a hard macro in IHP SG13G2 for the
receive side of a 10 Gb/s multimode-fiber link. The input travels down a 100 ohm differential LC
ladder and is picked off every 25 ps by four Gilbert gain cells, whose weights come from
constant-sum current DACs (5 bits plus sign). The cells drive a second ladder that runs the other
way, so tap k reaches the output k x 50 ps after tap 0. The macro is a fractionally spaced FIR
filter that undoes modal dispersion. A bias block and a small sequencer power it down between
bursts and raise `ready` once every tap gain has settled.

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

The gilbert and dac cells are drawn and extracted (capacitance only, parallel MOS units folded).
The ladders, their terminations and the bias block are schematic. The ports, the weight coding,
the operating conditions and every row of the specification are in the puctapline datasheet.

## Results

Every figure below is from the CI run of commit cff8df9 on a clean clone (`.ci/run`, which
runs `make test`), in which gilbert and dac ended SIGNOFF PASS and puctapline SIGNOFF OPEN, with
every specification row met and the one open item a planted fault listed in signoff/pending.
"Extracted" is the whole macro with the extracted gilbert and dac, and "model" the macro with
Verilog-A tap cells in their place, both on the schematic ladders. "Worst" is the worst value over
the corners, and over the mismatch samples where the row has them. The drawn core, the bias
block and the supply detector have changed since that run. The CI run of commit 72afd55 did not
sign off, because three bench runs found no operating point (design notes, "Operating points
after the vti and vec replica"), so the table is still that of commit cff8df9.

| Figure | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Residual ISI, 5 dB Gaussian channel, whole macro | at most 2 dB | 0.22 dB | slow_hot | extracted | met |
| Residual ISI on the model | at most 2 dB | 0.17 dB | slow | model | met |
| Model's single-bit response against the transistors, worst of four taps at their peak | at most 5% | 0.89% | slow | model and extracted | met |
| Group delay spread at 5 GHz, weights of a quarter scale and more | at most 2 ps | 0.91 ps | slow | extracted | met |
| Tap bandwidth into its ladder load | at least 7 GHz | 29.3 GHz | slow_hot | extracted | met |
| Full-weight gain change at 400 mVppd, 1 GHz | within 1 dB | -0.045 dB | fast | extracted | met |
| Zero-weight feedthrough, 20 mismatch samples | at most -30 dB | -31.1 dB | typical | extracted | met |
| Ready after release | at most 200 ns | 173 ns | every corner | extracted | met |
| Tap gain error at ready | at most 1% | 0.096% | slow_hot | extracted | met |
| Power, all taps at full weight | at most 150 mW | 116 mW | typical | extracted | met |
| Power-down current at 85 C (stretch) | at most 10 uA | 41.5 uA | fast | extracted | missed (stretch, gates nothing) |
| Sequencer bench failures (glitches included), unknown outputs after reset | none | 0, 0 | Icarus | RTL and synthesised netlist | met |
| Sequencer layout: violations, setup and hold slack, 5% derate | 0, at least 0 ns | 0, 4.15 ns, 0.092 ns | slow and fast Liberty | routed | met |

The datasheet lists the remaining rows (port reflection, V_CE, bias after a supply ramp, the
supply detector's window and the project's own rows). What stays open is listed in
signoff/pending, which .ci/run prints before the tests:

- the quad's V_CE at release, which passes 1.5 V with either driver when the input is near a
  crest as the tails come up
- the tap bench's run time, which passed ten minutes on an earlier machine, and its 45-minute
  time-out
- the power-down stretch row
- the record of the crossed corners' filter runs, which predates their mend
- the drawn cell's coupling to third nets, and the kit resistor model's body-voltage warnings
- the kit's density and fill coverage rules on the bare sequencer block
- two finds for documents outside the project

## Getting started

The machine needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, OpenVAF, KLayout 0.30 with
the kit's PCells, Magic and netgen (which signoff runs), Icarus Verilog 13, OpenROAD for the
sequencer's flow, and Python 3.11. pip brings numpy, scipy, gdstk, matplotlib and pytest into
.venv. On a fresh machine two commands do all the work:

    make filter    # the main job: builds the core, the tap model and the sequencer, equalizes the 5 dB channel at typical
    make test      # pytest, then signoff run on each configuration in signoff/

`signoff` is a required tool. It is the project's sign-off, and the last line of its output
decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every row that failed is
listed in signoff/pending.

| Target | What it does |
|---|---|
| `make filter` | the default target: the filter bench at `CORNER` (typical unless given), whole macro, extracted core |
| `make test` | pytest (`make pytest` alone), then `signoff run` on each configuration in signoff/, three side by side (`make signoff-puctapline` runs one) |
| `make tap CORNER=slow` | sweeps tap 1 over every code and both signs on the extracted core and writes doc/tap-CORNER.csv; `JOBS=2` limits the ngspice runs at once |
| `make wake CORNER=slow` | runs the wake bench at one corner |
| `make layout` | draws gilbert and dac (layout/*.py), signs each off in its own configuration (DRC, LVS, extraction and its rows), writes doc/gilbert-layout.png and doc/dac-layout.png, then runs `make density` |
| `make density` | traces every high-current branch of both drawn cells in their GDS against the kit's current-density ratings into doc/current-density.md, and fails on a branch over its rating or one that can't be traced |
| `make fit CORNER=fast` | fits the Verilog-A tap model to the extracted tap at one corner, into build/model/CORNER |
| `make eye CHANNEL=mmf5db CORNER=slow` | sends PRBS7 at 10 Gb/s through the named channel (tests/cases/CHANNEL.toml) and the model's macro, prints ISI before and after, and draws the pulses into build/eye/CORNER |
| `make tb` | runs the sequencer's self-checking Icarus bench and reset test (tb/sequencer_tb.sv) on the RTL, then on the netlist of the flow's synthesis with the kit's cell models at slow and fast delays, into build/sequencer, and prints `failures` (short output pulses included) and `unknown_outputs` |
| `make flow` | runs the sequencer through the kit's stock OpenROAD flow into build/flow (flow/run.sh: slow and fast Liberty corners, 5% derate, 156.25 MHz), then the kit's DRC deck and a timing run on the routed layout, and prints `violations`, `setup_slack_ns` and `hold_slack_ns`; about two and a half minutes on 3 cores |
| `make plots` | draws the datasheet's plots into doc/ from the last sign-off run in build/signoff and from doc/tap-*.csv |
| `make extracted` | extracts the drawn cells and folds their parallel MOS units (build/folded), the netlists that the macro benches simulate |
| `make size` | prints every device size with its reason, and writes spice/ladder_sizes.sp from the extracted gilbert's pin load |
| `make robust` | runs the filter bench at typical over Gaussian channels of 2 to 9 dB with fitted and seeded random codes, outside CI, into doc/robust.md, failures too; `JOBS` sets the runs at once (2 unless given) |
| `make crossed` | runs each block's shortest bench once at the crossed corners (benches/crossed.toml), outside CI, into doc/crossed-corners.md; `CROSSED=bench` runs one bench again |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | gilbert, dac and bias (the leaf cells), ladder and filter, the model's macro, and the generated ladder sizes |
| layout/ | gdstk scripts of the drawn cells, the kit-cell helpers, the netlist folding and the layout pictures |
| model/ | the Verilog-A tap cell |
| rtl/ | sequencer |
| tb/ | the sequencer's self-checking Icarus bench |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice decks, one per bench, and the shared macro fixtures |
| puctapline/ | sizing, measurements, the filter and eye benches, the model fit and the plots |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases of the measurements, their inputs in tests/cases, and the planted faults |
| doc/ | datasheet, design notes, design review, recorded sweeps and plots |
