# Deltacharge headstage

Deltacharge is SKY130 IP for one channel of a planar ion-channel sensor. It
measures the sensor's input current with a capacitive-feedback current
integrator and correlated double sampling (CDS), aiming at 1.0 pA rms at
10 kS/s. It replaces a resistive-feedback TIA, whose 4kT/R_F term sets that
circuit's noise floor.

A folded-cascode integrator holds the electrode at the command voltage vcmd and
integrates the cell current on C_F = 200 fF of MIM. Its reset switch is a
T-switch whose midpoint is held at vcmd while open, so the gate next to the
integration node sees almost no voltage and leaks almost nothing into C_F. An
inverting switched-capacitor post-amplifier applies a gain n of 1 or 10, and two
sample-and-hold stages keep the output just after reset (V_i) and 80 us later
(V_f). The current is recovered as I = (C_F/n)(V_f - V_i)/dt. A digital input
range1p joins a further 800 fF of the same MIM across C_F, which gives a 1 pF
range with five times the full scale (plus or minus 2.5 nA at n = 1) for larger
cells and seal tests.

```
  sensor          integrator_core               postamp                  sample_hold x2
 +--------+ in  +----------------------+ vint +--------------------+ vpost +---------+ vi
 | R_S C_S+-----+ ota_fc, C_F, tswitch +------+ C1, C2, ota_post   +---+---+ S/H i   +----
 | C_M R_M|     | clamps in at vcmd    |      | gain n = 1 or 10   |   |   +---------+
 +--------+     +---+----------+-------+      +---+----------+-----+   |   +---------+ vf
               vcmd +          + rst_int       vref+          + rst_post+---+ S/H f   +----
                                                                 gain      +---------+
 clk, rst_n, gain10, range1p --> sequencer --> rst_int, rst_post, gain, range, trk_i, trk_f, valid
 bias_gen --> bias currents for every amplifier, vref = 0.5 V
```

The integrator core is drawn: layout/integrator_core.py places the kit's
generated devices and writes build/gds/integrator_core.gds, which passes Magic's
and the kit's KLayout DRC and matches its schematic in netgen. Every channel
bench simulates the core as its extraction, and the other blocks as their
schematics.

![Integrator core layout](doc/integrator_core_layout.png)

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the run behind
every figure, the noise and linearity plots, the comparison with a 25 Mohm TIA,
and how to use the channel. The table below and the datasheet's table of
results are both written from the channel's sign-off report,
build/signoff/headstage/report.json with its spec/values.csv, by `python3 -m
deltacharge.results` after `make signoff`. "Extracted" means that the
integrator core is simulated as its extraction and the other blocks as
schematics, with the sequencer as the kit's transistor netlists of its routed
cells.

<!-- results: begin -->
Written by `python3 -m deltacharge.results` from build/signoff/headstage/report.json; sign-off verdict of that run: OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
| --- | --- | --- | --- | --- | --- | --- |
| Input-referred noise at 10 kS/s with CDS, n = 10 (.noise estimate) | at most 1 pA | 0.1891 pA | 0.1793 pA | 0.202 pA | schematic | met |
| Nonlinearity over +-500 pA at n = 1, share of 500 pA full scale | at most 0.3 % | 0.0091 % | 0.0028 % | 0.0684 % | schematic | met |
| Integration-node leakage error, output 0.2 V from reset level | at most 10 pA |  |  | 0.3737 pA | schematic | met |
| Clamp offset, untrimmed, mean +- 3 sigma of mismatch | -8 to 8 mV | -5.141 mV and 4.806 mV (3sigma of 30 samples) |  |  | schematic | met |
| Integrator phase margin in reset (unity feedback) with the sensor model | at least 55 deg | 65.93 deg | 70.49 deg | 60.65 deg | schematic | met |
| Channel power, frame average | at most 400 uW | 246.7 uW |  |  | schematic | met |
| Channel model against transistors, CDS output for 100 pA at n = 1 | at most 2 % | 0.0208 % | 0.0098 % | 0.0189 % | schematic | met |
| Input-referred noise at 10 kS/s with CDS, n = 10 (.noise estimate) | at most 0.5 pA (stretch) | 0.1891 pA | 0.1793 pA | 0.202 pA | schematic | stretch, not judged |
| Integration-node leakage error, output 0.2 V from reset level | at most 2 pA (stretch) |  |  | 0.3737 pA | schematic | stretch, not judged |
| Three frames at n = 1 (0, 100 pA, -300 pA), worst error of the recovered current | at most 3 % | 1.666 % |  |  | schematic | met |
| Three frames at n = 1, worst error of the recovered current, untrimmed C_F | at most 20 % | 1.666 % | 13.27 % | 12.18 % | schematic | met |
| Post-amplifier phase margin, n = 1 and n = 10, tracking and holding load | at least 55 deg | 92.71 deg | 92.45 deg | 92.82 deg | schematic | met |
| Sample-and-hold buffer phase margin into its output load | at least 55 deg | 70.33 deg | 73.6 deg | 64.2 deg | schematic | met |
| Bias current within 5% of final after the supply ramp | at most 20 us | 7.889 us | 8.939 us | 6.926 us | schematic | met |
| Sequencer self-checking bench and reset test, failures | at most 0 | 0 |  |  | command bench | met |
| Sequencer worst setup slack, slow and fast corners | at least 0 ns | 1498 ns |  |  | command bench | met |
| Sequencer worst hold slack, slow and fast corners | at least 0 ns | 0.279 ns |  |  | command bench | met |
| Sequencer routing violations | at most 0 | 0 |  |  | command bench | met |
| Five frames at n = 10 (0, -50, -25, 25 and 50 pA), worst error of the recovered current, untrimmed C_F | at most 20 % | 1.984 % | 13.81 % | 10.93 % | schematic | met |
| Integration-node leakage, in at vcmd and 4 mV either side, vint 0.2 V either side, with the n+ or the p+ junction current on in doubled | at most 2 pA |  |  | 0.6223 pA | schematic | met |
| Nonlinearity over +-50 pA at n = 10, five frames in ascending order (0, -50, -25, 25 and 50 pA), share of 50 pA full scale | at most 0.3 % | 0.0766 % | 0.1812 % | 0.2699 % | schematic | met |
| Input-referred current of 10 mV peak on vdd at n = 10, worst over 10 Hz to 10 MHz with the CDS weight | at most 1 pA | 0.861 pA | 0.9798 pA | 0.7096 pA | schematic | met |
| 100 pA at n = 1 after a 30 pA frame at n = 10 and a 5 nA overload, change from the undisturbed 100 pA frame | at most 3 % | 0.0081 % | 0.0058 % | 0.0229 % | schematic | met |
| 100 pA at n = 1 in the first frame after power-up, rst_n released 200 us after the supply is up, change from the settled channel's frame | -1 to 1 % | -0.0069 % | 0.0059 % | -0.0032 % | schematic | met |
| Offset between the two sample-and-hold stages referred to the input current at n = 1, mean +- 3 sigma of mismatch | -10 to 10 pA | -7.51 pA and 7.37 pA (3sigma of 30 samples) |  |  | schematic | met |
| 1 pF range at n = 1 (0, +-1.25 nA, +-2.5 nA), worst error of the recovered current at the nominal 1 pF | at most 3 % | 2.255 % |  |  | schematic | met |
| 1 pF range at n = 1 (0, +-1.25 nA, +-2.5 nA), worst error of the recovered current, untrimmed C_F | at most 20 % | 2.255 % | 13.75 % | 11.37 % | schematic | met |
| Nonlinearity over +-2.5 nA at n = 1 in the 1 pF range, share of 2.5 nA full scale | at most 0.3 % | 0.0057 % | 0.0036 % | 0.0638 % | schematic | met |
| 100 pA at n = 1 in the 200 fF range after five 1 pF frames up to 2.5 nA, change from the undisturbed 100 pA frame | at most 3 % | 0.1238 % | 0.0674 % | 0.1688 % | schematic | met |
| Input-referred noise at 10 kS/s with CDS, n = 10, in the 1 pF range (.noise estimate) | at most 1 pA | 0.6113 pA | 0.5951 pA | 0.6239 pA | schematic | met |
| Input-referred current of 10 mV peak on vdd at n = 10 in the 1 pF range, worst over 10 Hz to 10 MHz with the CDS weight | at most 1 pA | 5.172 pA | 5.848 pA | 4.414 pA | schematic | missed |
<!-- results: end -->

The core's own sign-off, `signoff run signoff/integrator_core.toml`, passes
DRC in Magic and in the kit's KLayout deck, LVS in netgen, its planted layout
fault, and core_pm in both ranges (62.8, 67.3 and 57.9 deg at tt, ss_cold
and ff_hot on the extraction, in the 200 fF range, which is the lower). Four
planted faults (two in circuits, one in the layout, one in the logic) each fail
their check. `signoff/pending` lists each open item with its reason: two
faults of the extraction tool with the checks that stand in for them, the open
gates of the post-amplifier and the sample-and-holds, the 1 pF range's supply
ripple and the kit's deep n-well diode, which the benches replace by its
capacitance.

![Three frames at typical](doc/frames_tt.png)

## Using it

You need the tools of this machine's image (ngspice, Yosys, Magic, netgen,
KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, Icarus Verilog, the
SKY130 PDK under `$PDK_ROOT`) and the project's sign-off command, `signoff`, which judges every
figure against the specification's locked limits. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on
the pending list in `signoff/pending`.

Run the main job, the three-frame channel at typical, which prints the recovered
currents and writes `doc/frames_tt.png` (vint, vpost, vi and vf):

    make frames

Run the tests (build from source, pytest, then the whole sign-off):

    make check

Run each block's shortest bench at the crossings of the specification's ranges
and the linearity bench at the ends of the vcmd range, and write their table
(described in "Crossings of the specification's ranges"). It runs two
simulations at a time unless you set CROSSING_JOBS:

    make crossings

Draw the integrator core, or draw it and plot it into doc/:

    make layout
    make layout-plot

`make gmid` builds the gm/ID tables in `build/gmid/`, and `make sequencer`
places and routes the phase sequencer with the kit's stock OpenROAD flow and
converts the routed netlist into a SPICE subcircuit of the kit's standard cells
in `build/sequencer/` (doc/sequencer.rst).

Run the records that are too long for CI. `make model-records` runs the model
bench, the noise bench and the linearity bench at the three corners and writes
the model's linearity at the linearity bench's five currents and its noise
against sample rate (doc/model_records.rst). `make noise-transient` runs the seeded transient check
of the noise estimate, eight runs of seven frames at tt and ff_hot, and
`make noise-plot` plots the noise spectra of both phases at tt:

    make model-records
    make noise-transient
    make noise-plot

`make supply-transient` runs one frame at n = 10 with 10 mV at 6.25 kHz on vdd
against the same frame without it. After `make signoff`, `make results`
rewrites the table of results above and the datasheet's from the report.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog input | Sensor electrode and integration node |
| vcmd | analog input | Command voltage, 0.7 V nominal, 0.65 to 0.75 V, from a source of at most 20 nV/rtHz and 1 kohm |
| clk | digital input | 200 kHz frame clock |
| rst_n | digital input | Sequencer and reference reset, active low; hold low at least 200 us after the supply is up |
| gain10 | digital input | 0 selects n = 1 (500 pA range), 1 selects n = 10 (50 pA range) |
| range1p | digital input | 0 selects C_F = 200 fF, 1 selects C_F = 1 pF (2.5 nA range at n = 1, 250 pA at n = 10) |
| vi, vf | analog output | Held samples, vref plus or minus 0.26 V, each drives 2 pF |
| valid | digital output | High while vi and vf hold the same frame |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | One SPICE subcircuit per block, with the reason for each size beside the device |
| layout/ | The integrator core's layout scripts and its plot |
| rtl/ | The phase sequencer in SystemVerilog |
| flow/ | The sequencer's configuration, constraints and timing script for the OpenROAD flow |
| benches/ | Plain ngspice testbenches, and the sequencer's SystemVerilog testbenches in benches/sequencer/ |
| deltacharge/ | Python: gm/ID tables, netlist converter, CDS reader, bench post scripts, noise estimate, channel model and its bench, flow report reader |
| tests/ | pytest tests, with their inputs in tests/cases/, one file from signoff in tests/fixtures/, and the planted faults in tests/faults/ |
| signoff/ | Sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| crossings/, noise_transient/ | Configurations of the runs at the crossings of the specification's ranges and of the transient noise check, outside CI |
| doc/ | Datasheet, design review, design notes, model and sequencer notes, records and plots |
