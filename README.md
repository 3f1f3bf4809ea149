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
for C2), nfet_01v8_lvt switches for S1, SG, S0, the bottom-plate reset
and the output switch SO, and an nfet_01v8 follower (W/L 8/0.5) in its
own deep n-well with its p-well on its source, over a sink of four 5.3/1
mirror units that S3 joins to the follower's source only while the stage
amplifies. With S3 above the sinks, they hold their drains at VSS while
the stage samples, and SG has only junctions to charge from the previous
stage (Design failures, entry 73).
SO (6/0.15) joins the follower's source to the stage output only while
the stage amplifies. While the stage samples, SG ties the follower's gate
to its source, and SO keeps whatever loads the output (the next slice's
comparators, and the flash's input capacitors behind slice 6) off the
previous stage (Design failures, entry 67). REFP and REFN are
applied at 1.69 V and 1.15 V (benches/levels.spice). Their difference of
0.54 V sets the DAC step S, 0.46 V at tt once the gate and stack-node
parasitics share the charge, so that each stage keeps its residue in range
up to S/(G - 1), 4.6% past the S/H's full-scale output at tt. Their mean
sets the gate common mode, which lands at 1.24 to 1.27 V after the
follower's turn-on loss and the channel charge of S1 (flash bench in the
CI run on commit fe604fc, extracted stage), within 59 mV of the planned
1.30 V. The S/H uses the same follower device
at 60 uA over 2 x 100 fF a half, and a small switch drains its output
while stage 1 resets its plates to it (design review, repair R7). The
stage comparators are PMOS-input StrongARMs with 6/1 pairs. The flash uses
the same circuit with a 15.7 kohm resistor in the source of each pair
device, so that its outer thresholds hold when the input and tap common
modes differ (repair R9). Its ladder runs between the shifted references
through two end segments that set the taps' span to S, so that the flash
step is exactly a quarter of the last stage's DAC step and a stage-6
transition moves the flash count by four (design review, finding 18).

One departure from the specification's parts list is kept. S4 and the
four DAC legs of each half are pfet_01v8_lvt, where the list names NMOS
switches. They pass 1.15 to 1.69 V, the gate common mode of the stack,
where an nfet_01v8_lvt with its gate at 1.7 V keeps 0.15 V of overdrive
only up to 0.84 V at ss_cold. The differential input is sampled across the
capacitors, so the gate common mode equals the references' and no NMOS
switch can pass it. The design review (finding 17) records the case.

## 3. Results

The figures below come from `.ci/run` on a clean clone of commit fe604fc
with an empty HOME, which ran `signoff run signoff/adc.toml` and then
`signoff run signoff/stage.toml`. Every bench that uses the stage
simulated its C-only extraction (signoff's tables call these figures
schematic, as the configuration is of kind models), and the other blocks
their schematics. The converter's configuration ended SIGNOFF OPEN, with
every failure on the pending list, and the stage's own configuration
SIGNOFF PASS (DRC in both decks, LVS, extraction, the gain row on the
extraction and the planted layout fault caught).

The table below gives each row of the specification with its figure at
each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage gain (extracted) | 1.8 to 1.97 | 1.882 | 1.898 | 1.863 |
| Residue linearity, % of FS (extracted, stage into slice 6 and the flash) | at most 0.1 | 0.057 | 0.049 | 0.034 |
| Stage settling to 0.1%, ns (extracted, stage into slice 6 and the flash, 28 levels over +-0.5 V at 10 MHz) | at most 20 | 14.8 | 17.0 | 13.6 |
| Stage settling for 30 MS/s, ns (stretch, same bench and levels) | at most 13 | 14.8 (missed) | 17.0 (missed) | 13.6 (missed) |
| Comparator offset, mean less and plus 3 sigma of 50 samples, mV | within 60 | -53.8 and -11.8 | | |
| Whole-converter SNDR, dB | at least 45 at tt, 44 elsewhere | 47.3 | 48.3 | 48.7 |
| Whole-converter SFDR, dB | none | 55.0 | 54.8 | 57.2 |
| Power, VDD and IBIAS, mW | at most 3 at tt | 1.49 | 1.33 | 1.68 |
| Model SNDR and SFDR, model agreement | | not built | not built | not built |

The residue and settling benches chain the stage under test, slice 6
and the flash, as the converter chains slices 5 and 6 and the flash. The
linearity is the worse of the stage's residue, read where slice 6 samples
it, and slice 6's residue, read where the flash samples it. The settling
time is the worst of either stage over 28 levels, plus and minus 0.5 V,
24 levels spread across +-0.49 V and two levels aimed next to the
comparator thresholds, with the clock
slowed to 10 MHz so that every residue reaches its final value. The
stage under test thus sees the load of stage 5 in the converter, and
meets both rows at every corner here and at every crossing, with 19.5 ns
of settling at ss, 1.7 V and 70 C with high R and C (make crossings on
commit a3cf855). No bench of the project times stages 1 to 4 in the
whole converter.

The converter's record is 64 samples long, where an ideal 8-bit quantiser
gives 48.2 to 50.3 dB depending on the sine's phase. The weights take the
S/H's gain and slice 1's gain and step from a staircase through the whole
converter at the same corner: 0.984, 1.873 and 0.459 V at tt.

The design review's own bounds are goals of the same run, shown in the
next table. The one miss is listed in `signoff/pending` with its reason.

| Goal | Bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage gain (extracted) | at least 1.85 | 1.882 | 1.898 | 1.863 |
| Stage gain in the converter's block run | at least 1.85 | 1.873 | 1.892 | 1.852 |
| Stage gain over 10 mismatch samples | 1.85 to 1.97 | 1.881 to 1.882 | | |
| Residue linearity over 10 mismatch samples, % of FS | at most 0.1 | 0.046 to 0.069 | | |
| Pipeline range (S - abs(c))/(G - 1) past the S/H's full scale, % | at least 2 | 4.63 | 4.22 | 4.97 |
| The same over 10 mismatch samples, % | at least 2 | 2.97 to 4.62 | | |
| Residue memory, % of FS (extracted) | at most 0.1 | 0.004 | 0.001 | 0.014 |
| Comparator offset, sigma of 50 samples, mV | at most 10 | 7.01 | | |
| Start-up drift of the gate common mode, mV | at most 10 | 0.041 | 0.018 | 0.000 |
| Gate common mode against 1.30 V, mV | at most 100 | 36.9 | 30.9 | 50.6 |
| Least switch overdrive while on, V | at least 0.15 | 0.302 | 0.194 | 0.429 |
| Least sink margin while on, V | at least 0 | 0.122 | 0.102 | 0.129 |
| S/H third harmonic at 9.69 MHz, dBc | at most -60 | -79.6 | -77.2 | -72.2 |
| Wrong flash decisions | 0 | 0 | 0 | 0 |
| Ladder against flash input common mode, mV | at most 20 | 13.2 | 14.3 | 9.2 |
| Slice 6's DAC step over the flash step (flash bench) | 3.9 to 4.1 | 4.002 | 4.016 | 3.965 |
| Stages' DAC step over the flash step (bias bench) | 3.9 to 4.1 | 3.964 | 4.010 | 3.970 |
| Stage thresholds inside the redundancy, mV | at least 60 | 144.0 | 140.4 | 149.7 |
| VBN kick and recovery to 1 mV | 100 mV, 22 ns | 22 mV, 17.6 ns | 23 mV, 17.6 ns | 21 mV, 17.9 ns |
| P1 and P2 non-overlap, ns | at least 0.2 | 0.35 | 0.45 | 0.29 |
| Reset pulse, ns | 3 to 5 | 3.80 | 4.33 | 3.46 |
| Highest net at twice full scale, V | at most 1.95 | 2.78 (open) | 2.59 (open) | 2.72 (open) |
| Samples to recover after twice full scale | at most 2 | 1 | 1 | 1 |

The residue bench's mismatch samples give a spread (one sigma) of 0.00042
in gain, 0.09 mV in the DAC step and 3.2 mV in the middle DAC level at
tt, for the model. The comparator's mean offset is -33 mV, against
-18 mV before the output switch SO (CI run on commit 842822b). Design
failures, entry 56, traces the earlier figure to the stage outputs'
common mode, which sits under that of the taps. A copy of one sample's
deck with SO shorted, run outside the project on commit 82001f0 with the
extracted stage, moved its offset by 3 mV. The rest of the shift has
not been run apart. The flash comparators have no bench of their own in
CI. A threshold bench run once outside the project's files, on the
schematic, gave them an offset sigma of 10.4 mV over 112 comparators at
tt.

The whole converter's overload sweep (`make overload` on commit 6b5c1db,
outside CI, extracted stage) reaches codes 0 and 255 at full scale at the
three corners, with no follower gate above 1.77 V. Every net holds
1.95 V up to 1.08, 1.06 and 1.08 of full scale at tt, ss_cold and ff_hot,
where the stage 6 gate then leads, and every case gives a correct code at
the first sample after its overload. The overload document in doc/ gives
every case. The sweep has not been rerun since the output switch SO, the
present S0 sizes and S3's move above the sinks.

The error budget's behavioural pipeline (`make budget` on commit 96f7b35,
model, 300 seeds of the measured comparator offsets at tt) gives 47.98 dB
with least-squares weights, where the code still falls 12.4 times over
full scale on average, and 47.02 dB with weights bounded so that no
transition lowers the sum (design review, finding 18).

## 4. Corners, crossings and mismatch

Each block's shortest bench ran once at the crossings that the
specification's ranges allow (ss at 1.7 V and 0 C with low resistance and
capacitance, ff at 1.7 V and 70 C, ss at 1.7 V and 70 C with high
resistance and capacitance, ff at 1.9 V and 70 C with high resistance and
capacitance) by `make crossings`, outside CI. Its table, misses included,
is the crossing-corner document in doc/. The residue bench also runs 10
fixed-seed mismatch samples at tt in CI, whose spread of gain, step and
middle DAC level the results give, and the comparator bench 50.

The crossings run on commit a3cf855 (extracted stage) meets every row at
every crossing except one, listed in `signoff/pending`. The ladder's
common mode sits 55.7, 56.5, -10.3 and -27.3 mV from the flash inputs
against 20 mV. The stage outputs' common mode moves 112 mV with the
capacitor corner between the crossings, and no level-shifter width fits
all of them. The flash makes no wrong decision at any crossing, and the
item is listed with its three attempts (design review, section 6). The
stage settles in 19.5 ns at ss, 1.7 V and 70 C with high R and C, and in
14.0 to 16.8 ns at the other crossings. The pipeline's range keeps 2.6%
past full scale at ss with 1.7 V, 0 C and low R and C, and the step
ratios stay within 3.94 to 4.00.

## 5. Run time

That CI run took 34 minutes of wall time on eight cores, past the 30
minutes aimed at. Its longest check was the converter's spec group
(1534 s), which the three whole-converter transients lead, as they are
listed first. Their CPU time on one thread each is given below. Each
corner's converter bench first runs 28 periods of the whole converter for
its weights. The CI run on commit 842822b took 22 minutes, before the
residue and settling benches carried slice 6 and the flash.

| Corner | Transient CPU time (s) | Timepoints |
|---|---|---|
| tt | 556 | 30787 |
| ss_cold | 577 | 31153 |
| ff_hot | 530 | 29684 |

The comparator bench drives the slice under test from a slice of its own
and takes 53 s of CPU a sample (14 s with the earlier stand-ins), and the
bias bench, loaded by the S/H, six slices and the flash, 127 to 263 s a
corner (single runs on commits 0e5d4e5 and 5f6b056).

## 6. Use

Drive VINP and VINN about a 0.45 V common mode from a 100 ohm
differential source. Every figure here was taken there.

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice, Icarus Verilog, Magic, Netgen, KLayout, the sky130A kit under
`$PDK_ROOT` and `signoff` installed, with gdstk from PyPI).

| Command | What it does |
|---|---|
| `make adc` | draws the stage and runs the whole converter at tt, printing its SNDR, power and CPU time |
| `make check` | runs the tests and `signoff run` on each configuration in `signoff/` |

Other targets are `make tables` (gm/ID and delay tables under build/),
`make budget` (the error budget and the trade of monotonic weights, from
the circuit figures in `design/figures.json`), `make layout` (the stage's
GDS and the picture doc/stage_layout.png), `make crossings` (the crossing
runs and doc/crossings.rst), `make overload` (the overload sweep and
doc/overload.rst) and `make sim BENCH=residue CORNER=ss_cold` (one bench
at one corner).

`make overload` runs the whole converter, with the extracted stage and
the correction logic in Icarus, at tt, ss_cold and ff_hot through
`signoff sim` of design/overload.toml, outside CI. It holds overloads of
1.00 to 1.20 times full scale in steps of 0.02, of both signs, each
followed by half of full scale of the other sign, and records for each
case the highest net, the highest follower gate, the codes and the
samples to recover. design/overload.py then writes doc/overload.rst from
the runs, misses included. The weights come from the adc bench's block
runs at each corner. A corner's run holds 126 periods of the converter.

## 7. Sign-off

The project needs the `signoff` tool, which runs every bench at the
corners of the specification and holds each figure to its limit. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which
CI prints. The limits themselves are the specification's, in
`signoff/adc.limits.toml` (the whole IP) and `signoff/stage.limits.toml`
(the drawn stage, with DRC, LVS and its gain row on the extraction), and
are not edited in the project.
