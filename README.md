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
sets the gate common mode, which lands at 1.25 to 1.28 V after the
follower's turn-on loss and the channel charge of S1 (flash bench in the
CI run on commit a856af0, extracted stage), within 49 mV of the planned
1.30 V. The S/H uses the same follower device
at 60 uA over 2 x 100 fF a half, and a small switch drains its output
while stage 1 resets its plates to it (design review, repair R7). The
stage comparators are PMOS-input StrongARMs with 6/1 pairs and a 3/0.15
tail. Each fires on CK as S0 opens. P, which opens S1 and turns off the
driving stage's S3 and SO, falls 0.38 ns later at tt, once the pairs have
integrated (clock generator bench, Design failures, entry 74). The flash
uses the same circuit with a 15.7 kohm resistor in the source of each
pair device and a wide tail switch, so that its outer thresholds hold
when the input and tap common modes differ (repair R9). Its ladder runs between the shifted references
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

The figures below come from `.ci/run` on a clean clone of commit a856af0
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
| Stage gain (extracted) | 1.8 to 1.97 | 1.880 | 1.897 | 1.862 |
| Residue linearity, % of FS (extracted, stage into slice 6 and the flash) | at most 0.1 | 0.049 | 0.032 | 0.049 |
| Stage settling to 0.1%, ns (extracted, stage into slice 6 and the flash, 28 levels over +-0.5 V at 10 MHz) | at most 20 | 14.7 | 17.0 | 13.6 |
| Stage settling for 30 MS/s, ns (stretch, same bench and levels) | at most 13 | 14.7 (missed) | 17.0 (missed) | 13.6 (missed) |
| Comparator offset, mean less and plus 3 sigma of 50 samples, mV | within 60 | -22.2 and 23.1 | | |
| Comparator H of slice 2 in the converter, mean less and plus 3 sigma of 16 samples at tt and 8 elsewhere, mV | within 60 | -42.3 and 18.4 | -55.7 and 31.4 | -43.9 and 33.9 |
| Comparator L of slice 2 in the converter, the same, mV | within 60 | -5.8 and 34.5 | -4.1 and 34.1 | -22.2 and 44.7 |
| Whole-converter SNDR, dB | at least 45 at tt, 44 elsewhere | 46.4 | 48.1 | 47.2 |
| Whole-converter SFDR, dB | none | 54.7 | 54.5 | 54.2 |
| Power, VDD and IBIAS, mW | at most 3 at tt | 1.49 | 1.34 | 1.68 |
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
commit a856af0). No bench of the project times stages 1 to 4 in the
whole converter.

The converter's record is 64 samples long, where an ideal 8-bit quantiser
gives 48.2 to 50.3 dB depending on the sine's phase. The weights take the
S/H's gain and slice 1's gain and step from a staircase through the whole
converter at the same corner: 0.985, 1.872 and 0.458 V at tt.

The design review's own bounds are goals of the same run, shown in the
next table. The one miss is listed in `signoff/pending` with its reason.

| Goal | Bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage gain (extracted) | at least 1.85 | 1.880 | 1.897 | 1.862 |
| Stage gain in the converter's block run | at least 1.85 | 1.872 | 1.890 | 1.853 |
| Stage gain over 10 mismatch samples | 1.85 to 1.97 | 1.879 to 1.881 | | |
| Residue linearity over 10 mismatch samples, % of FS | at most 0.1 | 0.042 to 0.055 | | |
| Pipeline range (S - abs(c))/(G - 1) past the S/H's full scale, % | at least 2 | 4.58 | 4.19 | 4.85 |
| The same over 10 mismatch samples, % | at least 2 | 2.88 to 4.57 | | |
| Residue memory, % of FS (extracted) | at most 0.1 | 0.007 | 0.005 | 0.020 |
| Comparator offset, sigma of 50 samples, mV | at most 10 | 7.56 | | |
| Start-up drift of the gate common mode, mV | at most 10 | 0.001 | 0.000 | 0.001 |
| Gate common mode against 1.30 V, mV | at most 100 | 32.3 | 30.6 | 42.0 |
| Least switch overdrive while on, V | at least 0.15 | 0.254 | 0.183 | 0.387 |
| Least sink margin while on, V | at least 0 | 0.122 | 0.105 | 0.137 |
| S/H third harmonic at 9.69 MHz, dBc | at most -60 | -75.2 | -77.3 | -72.3 |
| Wrong flash decisions | 0 | 0 | 0 | 0 |
| Ladder against flash input common mode, mV | at most 20 | 8.0 | 10.5 | 1.7 |
| Slice 6's DAC step over the flash step (flash bench) | 3.9 to 4.1 | 3.965 | 4.009 | 3.970 |
| Stages' DAC step over the flash step (bias bench) | 3.9 to 4.1 | 3.993 | 4.008 | 3.985 |
| Stage thresholds inside the redundancy, mV | at least 60 | 147.5 | 144.0 | 151.2 |
| VBN kick and recovery to 1 mV | 100 mV, 22 ns | 22 mV, 17.8 ns | 22 mV, 17.5 ns | 21 mV, 18.0 ns |
| P1 and P2 non-overlap, ns | at least 0.2 | 0.36 | 0.45 | 0.29 |
| Reset pulse, ns | 3 to 5 | 3.80 | 4.33 | 3.47 |
| Highest net at twice full scale, V | at most 1.95 | 2.78 (open) | 2.59 (open) | 2.74 (open) |
| Samples to recover after twice full scale | at most 2 | 1 | 1 | 1 |

The residue bench's mismatch samples give a spread (one sigma) of 0.00054
in gain, 0.10 mV in the DAC step and 3.2 mV in the middle DAC level at
tt, for the model. The comparator bench's mean offset is 0.5 mV at tt.
The trip bench reads slice 2's comparators in the whole converter, fed
as the converter bench feeds it, and bisects its input so that slice 1's
residue crosses each threshold. Its means are -12.0 and 14.3 mV for H
and L at tt, with sigmas of 10.1 and 6.7 mV, and -12.1 and 15.0 mV at
ss_cold and -5.0 and 11.2 mV at ff_hot. Both benches' means follow the
clock's timing (Design failures, entry 74) and the stage outputs' common
mode against the taps' (entry 56). The SNDR is 0.9 and 1.5 dB lower at
tt and ff_hot than before that repair (CI run on commit fe604fc), and
the cause was not looked into. The flash comparators have no bench of their own in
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

Each block's shortest bench, and the trip bench of slice 2's comparators
in the whole converter, ran once at the crossings that the
specification's ranges allow (ss at 1.7 V and 0 C with low resistance and
capacitance, ff at 1.7 V and 70 C, ss at 1.7 V and 70 C with high
resistance and capacitance, ff at 1.9 V and 70 C with high resistance and
capacitance) by `make crossings`, outside CI. Its table, misses included,
is the crossing-corner document in doc/. The residue bench also runs 10
fixed-seed mismatch samples at tt in CI, whose spread of gain, step and
middle DAC level the results give, the comparator bench 50, and the trip
bench 16 at tt and 8 at ss_cold and ff_hot.

The crossings run on commit a856af0 (extracted stage) meets every row at
every crossing except one, listed in `signoff/pending`. The ladder's
common mode sits 51.0, 48.1, -14.0 and -36.0 mV from the flash inputs
against 20 mV. The stage outputs' common mode moves 116 mV with the
capacitor corner between the crossings, and no level-shifter width fits
all of them. The flash makes no wrong decision at any crossing, and the
item is listed with its three attempts (design review, section 6). The
stage settles in 19.5 ns at ss, 1.7 V and 70 C with high R and C, and in
14.0 to 16.8 ns at the other crossings. Its linearity is 0.085% and
0.088% at the two crossings with low R and C, and 0.035 to 0.048% at the
others. The pipeline's range keeps 2.6% past full scale at ss with
1.7 V, 0 C and low R and C, and the step ratios stay within 3.94 to
4.02. Slice 2's comparator H reads -26.6, -22.4, -5.5 and 2.5 mV at the
four crossings with no mismatch, and L the mirror within 0.3 mV (trip
bench).

## 5. Run time

That CI run took 78 minutes of wall time on eight cores, with `make
crossings` running on three more cores for its first hour, so the two
shared the machine. The 30 minutes aimed at are missed. Its longest
check was the converter's spec group (4250 s), in which the trip bench's
32 whole-converter runs took 320 to 613 s of wall time each and started
last. The CI run on commit fe604fc, before the trip bench, took 34
minutes alone. The converter bench's CPU time on one thread at each
corner is given below. Each corner's converter bench first runs 28
periods of the whole converter for its weights.

| Corner | Transient CPU time (s) | Timepoints |
|---|---|---|
| tt | 611 | 30719 |
| ss_cold | 597 | 30751 |
| ff_hot | 568 | 29607 |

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
