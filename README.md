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

All figures below come from `signoff run signoff/adc.toml` in the CI run
(`.ci/run`) on a clean clone, on the schematic (no block is drawn yet), with estimated wire loads and
MIM bottom-plate parasitics. The model, the flow and the layout are not
built yet, so their rows are open and listed in `signoff/pending`.

The table below gives each row of the specification with its figure at
each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage gain | 1.8 to 1.97 | 1.893 | 1.901 | 1.884 |
| Residue linearity (% of FS) | at most 0.1 | 0.053 | 0.040 | 0.053 |
| Stage settling to 0.1% (ns) | at most 20 | 9.9 | 12.4 | 8.1 |
| Comparator offset, 3 sigma of 50 samples (mV) | at most 60 | 36.1 | | |
| Whole-converter SNDR (dB) | at least 45 at tt, 44 elsewhere | 47.4 | 47.3 | 48.9 |
| Whole-converter SFDR (dB) | none | 54.2 | 56.2 | 56.5 |
| Power, VDD and IBIAS (mW) | at most 3 at tt | 1.13 | 1.02 | 1.28 |
| Model SNDR and SFDR, model agreement | | not built | not built | not built |

The design review's own bounds are goals of the same run, shown in the
next table.

| Goal | Bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Stage gain | at least 1.85 | 1.893 | 1.901 | 1.884 |
| Residue memory (% of FS) | at most 0.1 | 0.0027 | 0.0041 | 0.0053 |
| Comparator offset, 3 sigma (mV) | at most 30 | 36.1 (open) | | |
| Start-up drift of the gate common mode (mV) | at most 10 | 0.003 | 0.005 | 7.1 |
| Gate common mode against 1.30 V (mV) | at most 100 | 128 (open) | 113 (open) | 169 (open) |
| S/H third harmonic at 9.69 MHz (dBc) | at most -60 | -71.6 | -68.5 | -69.1 |

The whole-converter run converts a 64-point coherent sine at 31/64 of
20 MS/s and -0.5 dBFS from a 100 ohm differential source, with weights
derived from the gains and steps that its own block run measures at the
same corner. Its transient on one thread took the CPU time below, with
the correction logic running in Icarus through d_cosim.

| Corner | Transient CPU time (s) | Timepoints |
|---|---|---|
| tt | 774 to 834 | 29009 |
| ss_cold | 796 to 824 | 29034 |
| ff_hot | 743 to 781 | 28114 |

The CPU times come from two CI runs on clean clones, while the other
benches of each run shared the machine's eight cores. The figures of the
two runs were otherwise equal.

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
