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
weights into an 8-bit code.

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

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice, Icarus Verilog, the sky130A kit under `$PDK_ROOT` and `signoff`
installed).

| Command | What it does |
|---|---|
| `make adc` | runs the whole converter at tt and prints its SNDR, power and CPU time |
| `make check` | runs the tests and `signoff run` on each configuration in `signoff/` |

Other targets are `make tables` (gm/ID and delay tables under build/),
`make budget` (the error budget) and `make sim BENCH=residue CORNER=ss_cold`
(one bench at one corner).

## 4. Sign-off

The project needs the `signoff` tool, which runs every bench at the
corners of the specification and holds each figure to its limit. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which
CI prints. The limits themselves are the specification's, in
`signoff/adc.limits.toml`, and are not edited in the project.
