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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure at
every corner with the run that made it, the noise and linearity plots, the
comparison with a 25 Mohm TIA, and how to use the channel. The table below is
its summary. The figures come from the sign-off run `signoff run
signoff/headstage.toml` of 2026-12-23. "Extracted" means that the integrator
core is simulated as its extraction and the other blocks as schematics, with
the sequencer as the kit's transistor netlists of its routed cells.

| Row | Limit | Worst figure | Where | Netlist |
| --- | --- | --- | --- | --- |
| Input-referred noise, n = 10, 10 kS/s with CDS (.noise estimate) | at most 1.0 pA (stretch 0.5) | 0.239 pA | ff_hot | extracted |
| Nonlinearity over plus or minus 500 pA, n = 1 | at most 0.3% | 0.037% | ff_hot | extracted |
| Integration-node leakage, vint 0.2 V from vcmd | at most 10 pA (stretch 2) | 1.05 pA | ff_hot | extracted |
| Clamp offset, mean plus or minus 3 sigma of 30 samples | within 8 mV | 3.95 mV | tt | extracted |
| Integrator phase margin in reset | at least 55 deg | 60.7 deg | ff_hot | extracted |
| Power, frame average | at most 400 uW | 247 uW | tt | extracted |
| Model against transistors, 100 pA at n = 1 | at most 2% | 0.086% | tt | model and extracted |
| Three frames at n = 1, nominal C_F | at most 3% | 2.17% | tt | extracted |
| Three frames at n = 1, untrimmed C_F | at most 20% | 13.7% | ss_cold | extracted |
| Three frames at n = 10, untrimmed C_F (project row) | at most 20% | 14.0% | ss_cold | extracted |
| Recovery after n = 10 and a 5 nA overload (project row) | at most 3% | 0.012% | ff_hot | extracted |
| Offset between the held samples at n = 1 (project row) | within 10 pA | 8.09 pA | tt | schematic |
| Post-amplifier phase margin | at least 55 deg | 93.5 deg | ss_cold | schematic |
| Sample-and-hold buffer phase margin | at least 55 deg | 64.2 deg | ff_hot | schematic |
| Bias start-up after a 10 us supply ramp | at most 20 us | 8.95 us | ss_cold | extracted |
| Sequencer bench and reset test | no failure | 0 failures | RTL | |
| Sequencer setup and hold slack, slow and fast with a 5% derate | at least 0 ns | 1500.5 ns, 0.285 ns | routed | |
| Sequencer routing violations | none | 0 | routed | |

The core's own sign-off, `signoff run signoff/integrator_core.toml`, passes
DRC in Magic and in the kit's KLayout deck, LVS in netgen, its planted layout
fault, and core_pm (62.5, 66.7 and 57.6 deg at tt, ss_cold and ff_hot on the
extraction). Four planted faults (two in circuits, one in the layout, one in
the logic) each fail their check. `signoff/pending` lists any open item with
its reason, and is empty when every row is met.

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
the model's 101-point linearity sweep and its noise against sample rate
(doc/model_records.rst). `make noise-transient` runs the seeded transient check
of the noise estimate, eight runs of seven frames at tt and ff_hot, and
`make noise-plot` plots the noise spectra of both phases at tt:

    make model-records
    make noise-transient
    make noise-plot

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog input | Sensor electrode and integration node |
| vcmd | analog input | Command voltage, 0.7 V nominal, 0.65 to 0.75 V |
| clk | digital input | 200 kHz frame clock |
| rst_n | digital input | Sequencer reset, active low |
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
