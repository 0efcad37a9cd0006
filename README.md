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
(V_f). The current is recovered as I = (C_F/n)(V_f - V_i)/dt.

```
  sensor          integrator_core               postamp                  sample_hold x2
 +--------+ in  +----------------------+ vint +--------------------+ vpost +---------+ vi
 | R_S C_S+-----+ ota_fc, C_F, tswitch +------+ C1, C2, ota_post   +---+---+ S/H i   +----
 | C_M R_M|     | clamps in at vcmd    |      | gain n = 1 or 10   |   |   +---------+
 +--------+     +---+----------+-------+      +---+----------+-----+   |   +---------+ vf
               vcmd +          + rst_int       vref+          + rst_post+---+ S/H f   +----
                                                                 gain      +---------+
 clk, rst_n, gain10 --> sequencer --> rst_int, rst_post, gain, trk_i, trk_f, valid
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
<!-- results: end -->

The core's own sign-off, `signoff run signoff/integrator_core.toml`, passes
DRC in Magic and in the kit's KLayout deck, LVS in netgen, its planted layout
fault, and core_pm (62.6, 67.2 and 57.8 deg at tt, ss_cold and ff_hot on the
extraction). Four planted faults (two in circuits, one in the layout, one in
the logic) each fail their check. `signoff/pending` lists each open item with
its reason: two faults of the extraction tool with the checks that stand in
for them, the leakage aims, the open gates of the post-amplifier and the
sample-and-holds, and the core's lesser layout findings.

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
