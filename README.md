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
 | R_S C_S+-----+ ota_fc, C_F, tswitch +------+ C1, C2, ota_miller +---+---+ S/H i   +----
 | C_M R_M|     | clamps in at vcmd    |      | gain n = 1 or 10   |   |   +---------+
 +--------+     +---+----------+-------+      +---+----------+-----+   |   +---------+ vf
               vcmd +          + rst_int       vref+          + rst_post+---+ S/H f   +----
                                                                 gain      +---------+
 clk, rst_n, gain10 --> sequencer --> rst_int, rst_post, gain, trk_i, trk_f, valid
 bias_gen --> bias currents for every amplifier, vref = 0.5 V
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the
sign-off run `signoff run signoff/headstage.toml` of 2026-12-22, at the corners
tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, passives high) and ff_hot (1.98 V,
85 C, passives low). Noise is a .noise estimate with the CDS transfer applied,
not a clocked noise analysis. The worst corner is given.

| Row | Limit | Result | Worst at | Source |
| --- | --- | --- | --- | --- |
| Input-referred noise, n = 10, 10 kS/s with CDS | at most 1.0 pA (stretch 0.5) | 0.745 pA (0.548 at tt) | ff_hot | schematic, .noise estimate |
| Nonlinearity over plus or minus 500 pA, n = 1 | at most 0.3% | 0.017% | ff_hot | schematic |
| Integration-node leakage, vint 0.2 V from vcmd | at most 10 pA (stretch 2) | 0.033 pA | ff_hot | schematic |
| Clamp offset, mean plus or minus 3 sigma, 30 mismatch samples | within 8 mV | 4.8 mV | tt | schematic |
| Integrator phase margin in reset, n = 1 and 10 | at least 55 deg | 62.9 deg | ff_hot | schematic |
| Power, frame average | at most 400 uW | 237 uW | tt | schematic |
| Three frames (0, 100, -300 pA), n = 1, at typical | at most 3% | 0.13% | tt | schematic |
| Three frames, n = 1, untrimmed C_F | at most 20% | 14.8% | ff_hot | schematic |
| Three frames (0, 10, -30 pA), n = 10, untrimmed C_F (project row) | at most 20% | 14.6% | ff_hot | schematic |
| Recovery after a frame at n = 10 and a 5 nA overload (project row) | at most 3% | 0.014% | tt | schematic, `signoff sim` of 2026-12-23 |
| Post-amplifier phase margin, six cases | at least 55 deg | 79.9 deg | ff_hot | schematic |
| Sample-and-hold buffer phase margin | at least 55 deg | 66.2 deg | ff_hot | schematic |
| Bias start-up after a 10 us supply ramp | at most 20 us | 8.95 us | ss_cold | schematic |
| Model against transistors, 100 pA at n = 1 | at most 2% | not built | | |
| Sequencer bench, flow, setup and hold slack | no failure | not built | | |

The noise estimate runs .noise at n = 10 in the integration phase and in the
reset phase, weights each output spectrum with the CDS transfer
4 sin^2(pi f dt), and adds the two powers, as Kim et al. do for the capacitive
integrator ("Performance Comparison of Low Current Measurement Systems for
Biomedical Applications", Section II.C). The reset phase, which a perfectly held
sample would cancel, is counted in full, so the figure leans high. At tt it is
0.47 pA from the integration phase and 0.41 pA from the reset phase.

The recovery row comes from `signoff sim signoff/headstage.toml recovery` at
each corner (0.014% at tt, 0.0018% at ss_cold, 0.0004% at ff_hot), after the
sign-off run. The bench runs five frames (0 and 100 pA at n = 1, 30 pA at
n = 10, 5 nA at n = 1, which rails vint, and 100 pA at n = 1 again) and compares
the last frame with the first 100 pA frame after the zero frame is subtracted.
A run at tt without the overload frame read 0.064%.

The error of the untrimmed channel at the corners is the MIM tolerance of C_F,
about 13% low at ff_hot, since the reader uses the nominal 200 fF. Open items
are listed, each with its reason, in `signoff/pending`.

![Three frames at typical](doc/frames_tt.png)

The plot is written by `make frames` from a schematic run at tt.

## Using it

You need the tools of this machine's image (ngspice, Yosys, the SKY130 PDK under
`$PDK_ROOT`) and the project's sign-off command, `signoff`, which judges every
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
(described in "Crossings of the specification's ranges"):

    make crossings

`make gmid` builds the gm/ID tables in `build/gmid/`, and `make sequencer`
synthesises the phase sequencer and converts it into a SPICE subcircuit of the
kit's standard cells in `build/sequencer/`.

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
| rtl/, synth/ | The phase sequencer in SystemVerilog and its Yosys script |
| benches/ | Plain ngspice testbenches, one per figure of the specification |
| deltacharge/ | Python: gm/ID tables, netlist converter, CDS reader, noise estimate, crossing table |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| crossings/ | Configuration of the runs at the crossings of the specification's ranges, outside CI |
| doc/ | Design review, design notes and plots |
