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
| sha | ip/sha.spice | VINP VINN VOP VON P1 P1B P1E P1R P2 P2B VBN REFP REFN VDD VSS |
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

@RESULTS@

## 4. Corners, crossings and mismatch

Each block's shortest bench ran once at the crossings that the
specification's ranges allow (ss at 1.7 V and 0 C with low resistance and
capacitance, ff at 1.7 V and 70 C, ff at 1.9 V and 70 C with high
resistance and capacitance) by `make crossings`, outside CI. Its table is
doc/crossings.rst, misses included. The residue bench also runs 10
fixed-seed mismatch samples at tt in CI, whose spread of gain, step and
middle DAC level the results give.

@CROSSINGS@

## 5. Run time

@RUNTIME@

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
