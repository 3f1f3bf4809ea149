<!-- ======================================================================
     README.md   hebstack pipelined ADC, hard IP in SKY130
     ====================================================================== -->

# hebstack

hebstack is an 8-bit, 20 MS/s pipelined ADC without opamps, delivered as
hard IP in SKY130 (sky130A, 1.8 V devices) for the receive channels of a
wearable ultrasound patch. A source-follower sample-and-hold drives six
1.5-bit residue stages and a 3-bit flash. Each stage samples its
differential input on two capacitors, stacks them in series to double the
residue, and buffers it with an NMOS source follower in deep n-well, so the
gain comes from charge addition and not from an amplifier. A
SystemVerilog block aligns the decisions and sums them with programmable
weights into an 8-bit code. The residue stage is drawn (layout/stage.py),
and every bench that uses it simulates its extracted netlist.

## 1. Block diagram

The analog core is one subcircuit per block in `ip/`, and the correction
logic is in `rtl/`.

```
             REFP REFN IBIAS
               |    |    |
           +---v----v----v---+   VBN to every sink
           | bias            |   REFP_LS, REFN_LS to the ladder
           +-----------------+   ladder taps T1..T7 to every comparator
VINP,VINN --> S/H --> stage1 --> stage2 --> ... --> stage6 --> flash
                       |d1        |d2                 |d6        |F[6:0]
                       +----------+---------...-------+----------+--> adc_correct --> CODE[7:0]
CLK --> clockgen --> P1 P2, P1E P2E (early), P1R P2R (reset pulses), CK1 CK2
                                                           w0..w6, wf --->|
```

The blocks and their ports are listed in the table below.

| Block | File | Ports |
|---|---|---|
| sha | ip/sha.spice | VINP VINN VOP VON P1 P1B P1E P1R P2 P2B P2R VBN REFP REFN VDD VSS |
| stage | ip/stage.spice | VIP VIN VOP VON H HB L LB PS PSB PSE PSR PA PAB VBN REFP REFN VDD VSS |
| comparator | ip/comparator.spice | INP INN RP RN CK Q QB D VDD VSS |
| ladder | ip/ladder.spice | TOP BOT T1..T7 VSS |
| bias | ip/bias.spice | IBIAS REFP REFN VBN REFP_LS REFN_LS VDD VSS |
| clockgen | ip/clockgen.spice | CLK P1 P1B P1E P1R P2 P2B P2E P2R CK1 CK2 VDD VSS |
| slice | ip/slice.spice | VIP VIN VOP VON PS PSB PSE PSR PA PAB CK T3 T5 VBN REFP REFN DH DL VDD VSS |
| flash | ip/flash.spice | VIP VIN TOP BOT CK T3 T5 F0..F6 VDD VSS |
| adc | ip/adc.spice | VINP VINN CLK IBIAS REFP REFN VDD VSS D0..D11 F0..F6 |
| adc_correct | rtl/adc_correct.sv | clk rst_n d[11:0] f[6:0] w0..w6 wf code[7:0] |

## 2. Parts and departures

Each stage holds four 150 fF cap_mim_m3_1 units a half (C1a, C1b and two
for C2), nfet_01v8_lvt switches for S1, SG, S0 and the bottom-plate
reset, and an nfet_01v8 follower (W/L 8/0.5) in its own deep n-well with
its p-well on its source, over a sink of four 4/1 mirror units (80 uA)
that S3 switches on only while the stage amplifies. REFP and REFN are
1.67 V and 1.17 V, so the gate common mode lands near the planned 1.30 V
after the follower's turn-on loss. The S/H uses the same follower device
at 60 uA over 2 x 100 fF a half.

One departure from the specification's parts list is kept. S4 and the
four DAC legs of each half are pfet_01v8_lvt, where the list names NMOS
switches. They pass 1.17 to 1.67 V, the gate common mode of the stack,
where an nfet_01v8_lvt with its gate at 1.7 V keeps 0.15 V of overdrive
only up to 0.84 V at ss_cold. The differential input is sampled across the
capacitors, so the gate common mode equals the references' and no NMOS
switch can pass it. The design review (finding 17) records the case.

## 3. Results

The figures below come from `.ci/run` on a clean clone of commit 6a0d5b7
with an empty HOME, which ran `signoff run signoff/adc.toml`. Every bench
that uses the stage simulated its C-only extraction (signoff's tables call
these figures schematic, as the configuration is of kind models), and the
other blocks their schematics. In that run the whole-converter bench hit
its 30-minute limit while every core was busy and printed nothing, so the
converter's figures come from single runs (`signoff sim signoff/adc.toml
adc` at each corner) of commit 7c9c356, which differs from 6a0d5b7 in the
bench order, the fault, the pending list and the documents.

The table below gives each row of the specification with its figure at
each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage gain (extracted) | 1.8 to 1.97 | 1.868 | 1.878 | 1.852 |
| Residue linearity, % of FS (extracted) | at most 0.1 | 0.017 | 0.073 | 0.023 |
| Stage settling to 0.1%, ns (extracted) | at most 20 | 15.2 | 16.7 | 15.0 |
| Stage settling for 30 MS/s, ns (stretch) | at most 13 | 15.2 | 16.7 | 15.0 |
| Comparator offset, mean plus 3 sigma of 50 samples, mV | at most 60 | 8.6 | | |
| Whole-converter SNDR, dB | at least 45 at tt, 44 elsewhere | 46.9 | 46.4 | 48.6 |
| Whole-converter SFDR, dB | none | 52.2 | 54.9 | 56.6 |
| Power, VDD and IBIAS, mW | at most 3 at tt | 1.46 | 1.30 | 1.64 |
| Model SNDR and SFDR, model agreement | | not built | not built | not built |

The design review's own bounds are goals of the same run, shown in the
next table. The misses are listed in `signoff/pending` with their reasons.

| Goal | Bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage gain (extracted) | at least 1.85 | 1.868 | 1.878 | 1.852 |
| Stage gain over 10 mismatch samples | 1.85 to 1.97 | 1.867 to 1.869 | | |
| Residue memory, % of FS (extracted) | at most 0.1 | 0.029 | 0.334 (open) | 0.002 |
| Comparator offset, sigma of 50 samples, mV | at most 10 | 7.5 | | |
| Start-up drift of the gate common mode, mV | at most 10 | 0.001 | 2.5 | 0.001 |
| Gate common mode against 1.30 V, mV | at most 100 | 24.7 | 26.4 | 23.4 |
| Least switch overdrive while on, V | at least 0.15 | 0.273 | 0.138 (open) | 0.394 |
| Least sink margin while on, V | at least 0 | 0.100 | 0.062 | 0.125 |
| S/H third harmonic at 9.69 MHz, dBc | at most -60 | -65.0 | -61.3 | -66.2 |
| Wrong flash decisions | 0 | 9 (open) | 8 (open) | 10 (open) |
| Ladder against flash input common mode, mV | at most 20 | 38 (open) | 51 (open) | 51 (open) |
| T5 - T3, mV | 120 to 130 | 125.8 | 127.0 | 124.0 |
| VBN kick and recovery to 1 mV | 100 mV, 22 ns | 60 mV, 20.8 ns | 57 mV, 20.5 ns | 65 mV, 21.2 ns |
| P1 and P2 non-overlap, ns | at least 0.2 | 0.35 | 0.44 | 0.29 |
| Reset pulse, ns | 3 to 5 | 3.73 | 3.74 | 3.72 |
| Highest net at twice full scale, V | at most 1.95 | 2.72 (open) | 2.51 (open) | 2.76 (open) |
| Samples to recover after twice full scale | at most 2 | 3 (open) | 4 (open) | 3 (open) |

In the converter's own block run the S/H drives stage 1 as on the residue
bench, and the stage gain it fits for the weights is 1.843, 1.844 and
1.839 at tt, ss_cold and ff_hot, under the 1.85 that the error budget
assumes. This is listed as open.

The residue bench's mismatch samples give a spread (one sigma) of 0.00056
in gain, 0.077 mV in the DAC step and 1.85 mV in the middle DAC level at
tt, for the model.


## 4. Corners, crossings and mismatch

Each block's shortest bench ran once at the crossings that the
specification's ranges allow (ss at 1.7 V and 0 C with low resistance and
capacitance, ff at 1.7 V and 70 C, ff at 1.9 V and 70 C with high
resistance and capacitance) by `make crossings`, outside CI. Its table is
doc/crossings.rst, misses included. The residue bench also runs 10
fixed-seed mismatch samples at tt in CI, whose spread of gain, step and
middle DAC level the results give.

The crossings run (`make crossings` on commit d17bdc1, extracted stage)
met the stage gain, linearity, memory and settling rows and the S/H
distortion, and missed the switch overdrive (0.09 V), the sink margin
(-0.006 V) and the reset pulse (2.9 ns) at ss with low R and C, the ladder
common mode (up to 74 mV) and the flash decisions (4 to 9 wrong). These
stay listed in `signoff/pending`, so the corners are not closed yet.

## 5. Run time

That CI run took 49 minutes of wall time on eight cores, against the 30
minutes aimed at. Its longest check was the spec group (2744 s), whose
whole-converter bench ran out of its 30 minutes while the residue mismatch
samples, the comparator's 50 samples and the other benches shared the
cores, and `make check` stopped before the stage's own configuration. The
whole-converter bench is now listed first in `signoff/adc.toml` and has 60
minutes. No CI run has been made on that order yet, so its wall time is
not known.

The whole-converter transients on one thread, run by `signoff sim` at
each corner outside CI, the three corners at once with other benches
sharing the machine, took the CPU time below.

| Corner | Transient CPU time (s) | Timepoints |
|---|---|---|
| tt | 1059 | 29376 |
| ss_cold | 1049 | 29612 |
| ff_hot | 986 | 28137 |

## 6. Use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice, Icarus Verilog, Magic, Netgen, KLayout, the sky130A kit under
`$PDK_ROOT` and `signoff` installed, with gdstk from PyPI).

| Command | What it does |
|---|---|
| `make adc` | draws the stage and runs the whole converter at tt, printing its SNDR, power and CPU time |
| `make check` | runs the tests and `signoff run` on each configuration in `signoff/` |

Other targets are `make tables` (gm/ID and delay tables under build/),
`make budget` (the error budget), `make layout` (the stage's GDS and the
picture doc/stage_layout.png), `make crossings` (the crossing runs and
doc/crossings.rst) and `make sim BENCH=residue CORNER=ss_cold` (one bench
at one corner).

## 7. Sign-off

The project needs the `signoff` tool, which runs every bench at the
corners of the specification and holds each figure to its limit. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which
CI prints. The limits themselves are the specification's, in
`signoff/adc.limits.toml` (the whole IP) and `signoff/stage.limits.toml`
(the drawn stage, with DRC, LVS and its gain row on the extraction), and
are not edited in the project.
