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

Every figure below is from the CI run of commit adbf2ec (`signoff run signoff/puctapline.toml`, schematic with estimated wire loads). "Worst" is the worst value over the corners the specification names for the row. The model, the eye bench, the sequencer's own bench and flow, and the layout are not built yet; their rows stand in signoff/pending, which `signoff run` prints, and the verdict is SIGNOFF OPEN.

| Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Residual ISI, 5 dB Gaussian channel, whole macro, typical | at most 2 dB | 0.40 dB | typical | met |
| Residual ISI, whole macro, every corner | at most 2 dB | 0.48 dB | slow_hot (0.33 to 0.48) | met |
| Channel ISI at the filter input | 4.95 to 5.05 dB | 4.84 dB | slow_hot (4.84 to 5.01) | missed at slow and slow_hot, pending |
| Group delay spread at 5 GHz, weights of a quarter scale and more | at most 2 ps | 1.28 ps | slow_hot | met |
| Tap bandwidth into its ladder load | at least 7 GHz | 17.3 GHz | slow_hot | met |
| Full-weight gain change at 400 mVppd, 1 GHz | within 1 dB | -0.054 dB | fast | met |
| Zero-weight feedthrough, 20 mismatch samples | at most -30 dB | -33.8 dB | typical, sample 12 | met |
| Largest npn13G2 V_CE at 3.465 V | at most 1.5 V | 1.489 V | slow (quad at release) | met |
| Largest port reflection, 0.1 to 100 GHz | at most 0 dB | -0.0096 dB | fast, 0 C | met |
| Ready after release | at most 200 ns | 173 ns | every corner | met |
| Tap gain error at ready | at most 1% | 0.057% | slow_hot | met |
| Bias error after a supply ramp and after release | at most 1% | 0.17% | slow_hot | met |
| Power, all taps at full weight | at most 150 mW | 116 mW | typical | met |
| Power-down current at 85 C (stretch) | at most 10 uA | 31.0 uA | fast | missed (stretch row, gates nothing) |

The sweep of tap 1 over every code and both signs at typical (`make tap CORNER=typical`, schematic,
recorded in doc/tap-typical.csv) gives a gain per code within 0.1 dB of 20 log(code), 0.12 ps of
delay spread over codes of a quarter scale and more, and at most 0.04 dB of gain change at
400 mVppd.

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
