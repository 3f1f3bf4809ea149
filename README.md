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
its p-well on its source, over a sink of four 6/1 mirror units (80 uA)
that S3 switches on only while the stage amplifies. REFP and REFN are
applied at 1.69 V and 1.15 V (benches/levels.spice). Their difference of
0.54 V sets the DAC step S, 0.46 V at tt once the gate and stack-node
parasitics share the charge, so that each stage keeps its residue in range
up to S/(G - 1), 4.6% past the S/H's full-scale output at tt. Their mean
sets the gate common mode, which lands at 1.26 to 1.28 V after the
follower's turn-on loss and the channel charge of S1 (flash bench, single
runs on commit e925fbe with the extracted stage), within 45 mV of the
planned 1.30 V. The S/H uses the same follower device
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

The figures below come from `.ci/run` on a clean clone of commit a6b51ef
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
| Stage gain (extracted) | 1.8 to 1.97 | 1.883 | 1.900 | 1.864 |
| Residue linearity, % of FS (extracted) | at most 0.1 | 0.034 | 0.037 | 0.021 |
| Stage settling to 0.1%, ns (extracted) | at most 20 | 13.0 | 15.3 | 11.9 |
| Stage settling for 30 MS/s, ns (stretch) | at most 13 | 13.0 | 15.3 (missed) | 11.9 |
| Comparator offset, mean less and plus 3 sigma of 50 samples, mV | within 60 | -44.0 and 8.1 | | |
| Whole-converter SNDR, dB | at least 45 at tt, 44 elsewhere | 46.1 | 45.9 | 46.9 |
| Whole-converter SFDR, dB | none | 52.4 | 53.6 | 57.0 |
| Power, VDD and IBIAS, mW | at most 3 at tt | 1.48 | 1.32 | 1.67 |
| Model SNDR and SFDR, model agreement | | not built | not built | not built |

The converter's record is 64 samples long, where an ideal 8-bit quantiser
gives 48.2 to 50.3 dB depending on the sine's phase, and its residual
error in the tt run stays under 1 LSB at every sample.

The design review's own bounds are goals of the same run, shown in the
next table. The one miss is listed in `signoff/pending` with its reason.

| Goal | Bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage gain (extracted) | at least 1.85 | 1.883 | 1.900 | 1.864 |
| Stage gain in the converter's block run | at least 1.85 | 1.870 | 1.880 | 1.855 |
| Stage gain over 10 mismatch samples | 1.85 to 1.97 | 1.883 to 1.884 | | |
| Residue linearity over 10 mismatch samples, % of FS | at most 0.1 | 0.034 to 0.051 | | |
| Residue memory, % of FS (extracted) | at most 0.1 | 0.004 | 0.001 | 0.019 |
| Comparator offset, sigma of 50 samples, mV | at most 10 | 8.68 | | |
| Start-up drift of the gate common mode, mV | at most 10 | 0.027 | 0.007 | 0.0 |
| Gate common mode against 1.30 V, mV | at most 100 | 38.6 | 30.0 | 52.7 |
| Least switch overdrive while on, V | at least 0.15 | 0.368 | 0.248 | 0.507 |
| Least sink margin while on, V | at least 0 | 0.120 | 0.102 | 0.131 |
| S/H third harmonic at 9.69 MHz, dBc | at most -60 | -74.5 | -73.3 | -73.0 |
| Wrong flash decisions | 0 | 0 | 0 | 0 |
| Ladder against flash input common mode, mV | at most 20 | 1.8 | 1.2 | 6.3 |
| T5 - T3, mV | 120 to 130 | 125.0 | 126.2 | 123.1 |
| VBN kick and recovery to 1 mV | 100 mV, 22 ns | 59 mV, 21.0 ns | 51 mV, 20.7 ns | 68 mV, 21.4 ns |
| P1 and P2 non-overlap, ns | at least 0.2 | 0.35 | 0.44 | 0.29 |
| Reset pulse, ns | 3 to 5 | 3.79 | 4.33 | 3.46 |
| Highest net at twice full scale, V | at most 1.95 | 2.81 (open) | 2.57 (open) | 2.77 (open) |
| Samples to recover after twice full scale | at most 2 | 2 | 2 | 2 |

The residue bench's mismatch samples give a spread (one sigma) of 0.00053
in gain, 0.08 mV in the DAC step and 4.5 mV in the middle DAC level at
tt, for the model. The flash comparators have no bench of their own in
CI. A threshold bench run once outside the project's files, on the
schematic, gave them an offset sigma of 10.4 mV over 112 comparators at
tt.

The comparator bench has since been rebuilt, so that a slice in its
amplify phase drives the slice under test (design review, row R14). Its
50 samples at tt give a mean offset of -22.9 mV, a sigma of 8.82 mV and
3-sigma bounds of -49.3 and 3.6 mV, inside the 60 mV row and the 10 mV
goal (signoff sim of the comparator bench on commit 0e5d4e5, extracted
stage in both slices). The mean comes from the stage outputs' common
mode, 32 mV under the taps (Design failures, entry 58). No CI run has
been made on the new bench.

## 4. Corners, crossings and mismatch

Each block's shortest bench ran once at the crossings that the
specification's ranges allow (ss at 1.7 V and 0 C with low resistance and
capacitance, ff at 1.7 V and 70 C, ff at 1.9 V and 70 C with high
resistance and capacitance) by `make crossings`, outside CI. Its table,
misses included, is the crossing-corner document in doc/. The residue
bench also runs 10 fixed-seed mismatch samples at tt in CI, whose spread
of gain, step and middle DAC level the results give, and the comparator
bench 50.

The crossings run on commit 18f44ba (extracted stage) meets every row at
every crossing except the ladder's common mode, which sits 41.5, 26.2 and
-42.9 mV from the flash inputs against 20 mV. The stage outputs' common
mode moves 113 mV with the capacitor corner between these crossings, and
no level-shifter width fits all three. The flash makes no wrong decision
at any crossing, and the item is listed with its three attempts (design
review, section 6). Two earlier crossing misses were mended on the way,
the reset pulse's spread and the residue's linearity at 1.7 V with low
capacitance (design review, rows R11 and R12).

## 5. Run time

That CI run took 27.5 minutes of wall time on eight cores (178 CPU
minutes), within the 30 minutes aimed at. Its longest check was the
converter's spec group (1286 s), which the three whole-converter
transients lead, as they are listed first. Their CPU time on one thread
each is given below.

| Corner | Transient CPU time (s) | Timepoints |
|---|---|---|
| tt | 803 | 29774 |
| ss_cold | 773 | 30111 |
| ff_hot | 734 | 28355 |

The comparator and bias benches have since moved onto the IP's own
slices (design review, row R14), which makes them slower. The table below
gives the CPU time of one run of each on one thread, before on commit
0c8dff6 and after on commits 0e5d4e5 and 5f6b056. The comparator bench's
50 samples at tt took 23 minutes of wall time on two jobs.

| Bench | Corner | Before (s) | After (s) |
|---|---|---|---|
| comparator, one sample | tt | 14 | 53 |
| bias | tt | 19 | 177 |
| bias | ss_cold | | 263 |
| bias | ff_hot | | 127 |

## 6. Use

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
