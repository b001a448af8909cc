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
 in_p/n ──► ─────────┬──────────┬──────────┬──────────┬──► 50 ohm to vti
                     │          │          │          │
                  gilbert0   gilbert1   gilbert2   gilbert3 ◄── dac0..3 ◄── w0..w3[4:0], s[3:0]
                     │          │          │          │
out_p/n ◄── ─────────┴──────────┴──────────┴──────────┴──── 50 ohm to vcc
               25 ps      25 ps      25 ps      25 ps

 iref ──► bias ──► tap and DAC currents, vti, vec, bias_ok
 clk, rst_n, en, bias_ok ──► sequencer ──► bias_en, tap_en, ready
```

## Results

RESULTS_TABLE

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

The machine needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog 13 and
Python 3.11. Two commands do all the set-up:

    make filter    # the main job: equalizes the 5 dB channel at the typical corner, prints ISI before and after
    make test      # pytest, then signoff run on each configuration in signoff/

`signoff` is a required tool: it is the project's sign-off, and the last line of its output
decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list in signoff/pending, which `signoff run` prints.

Other targets: `make size` prints every device size with its reason, `make tap CORNER=slow`
sweeps tap 1 over every code and both signs and records the results in doc/, and
`make wake CORNER=slow` runs the wake bench at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | gilbert, dac and bias (the leaf cells), ladder and filter |
| rtl/ | sequencer |
| benches/ | ngspice decks, one per bench, and the shared macro fixture |
| puctapline/ | sizing, measurements and the filter bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases of the measurements, and the planted faults |
| doc/ | design notes, design review, recorded sweeps |
