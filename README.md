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

The channel's figures come from the sign-off run `signoff run
signoff/headstage.toml` of 2026-12-23. Every bench that holds the integrator
core simulates its extraction ("extracted core" below), and the bias generator,
post-amplifier, sample-and-holds and sequencer are simulated as schematics.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, passives high) and
ff_hot (1.98 V, 85 C, passives low). A row with one corner is specified at that
corner only.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
| --- | --- | --- | --- | --- | --- |
| Input-referred noise, n = 10, 10 kS/s with CDS (.noise estimate) | at most 1.0 pA (stretch 0.5) | 0.179 pA | 0.150 pA | 0.239 pA | extracted core |
| Nonlinearity over plus or minus 500 pA, n = 1 | at most 0.3% | 0.010% | 0.003% | 0.037% | extracted core |
| Integration-node leakage, vint 0.2 V from vcmd | at most 10 pA (stretch 2) | | | 1.05 pA | extracted core |
| Clamp offset, mean plus or minus 3 sigma, 30 mismatch samples | within 8 mV | 3.95 mV | | | extracted core |
| Integrator phase margin in reset, n = 1 and 10 | at least 55 deg | 65.7 deg | 69.9 deg | 60.7 deg | extracted core |
| Power, frame average | at most 400 uW | 247 uW | | | extracted core |
| Three frames (0, 100, -300 pA), n = 1, at typical | at most 3% | 2.17% | | | extracted core |
| Three frames, n = 1, untrimmed C_F | at most 20% | 2.17% | 13.7% | 11.8% | extracted core |
| Three frames (0, 10, -30 pA), n = 10, untrimmed C_F (project row) | at most 20% | 2.36% | 14.0% | 11.5% | extracted core |
| Recovery after a frame at n = 10 and a 5 nA overload (project row) | at most 3% | 0.003% | 0.011% | 0.010% | extracted core |
| Offset between the two held samples at n = 1, 3 sigma of 30 samples (project row) | within 10 pA | 8.09 pA | | | schematic |
| Post-amplifier phase margin, six cases | at least 55 deg | 93.9 deg | 93.5 deg | 94.1 deg | schematic |
| Sample-and-hold buffer phase margin | at least 55 deg | 70.3 deg | 73.6 deg | 64.2 deg | schematic |
| Bias start-up after a 10 us supply ramp | at most 20 us | 7.89 us | 8.95 us | 6.93 us | extracted core |
| Model against transistors, 100 pA at n = 1 | at most 2% | not built | | | |
| Sequencer bench, flow, setup and hold slack | no failure | not built | | | |

The core's own sign-off, `signoff run signoff/integrator_core.toml` of
2026-12-23, passes DRC, LVS and its planted layout fault, and gives a reset-loop
phase margin (core_pm, at least 55 deg) of 62.5, 66.7 and 57.6 deg at tt,
ss_cold and ff_hot on the extraction. The core is 153.6 by 199.2 um.

The noise estimate runs .noise at n = 10 in the integration phase, weights the
output spectrum with the CDS transfer 4 sin^2(pi f dt), and adds the noise of
the two held samples (kT/C_H of the sampling gate and the buffer's output noise
over the whole band), which are independent in V_i and V_f. The noise of the
reset phase is frozen on C_F and C2 before V_i is held, so it cancels in
V_f - V_i. The bench still prints it, as noise_reset_pa, and prints the sum of
both phases as Kim et al. do for the capacitive integrator ("Performance
Comparison of Low Current Measurement Systems for Biomedical Applications",
Section II.C) as noise_sum_pa. In the same run they are:

| Figure (pA, estimate) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Integration phase, noise_int_pa | 0.166 | 0.139 | 0.223 |
| One held sample, noise_sample_pa | 0.048 | 0.039 | 0.060 |
| Row figure, noise_pa | 0.179 | 0.150 | 0.239 |
| Reset phase, removed by CDS, noise_reset_pa | 0.091 | 0.081 | 0.103 |
| Both phases summed, noise_sum_pa | 0.189 | 0.161 | 0.245 |

CDS does not remove the offset between the two sample-and-hold buffers, because
V_i and V_f pass through different amplifiers. The sample_offset bench puts both
on one vpost and gives 8.1 pA at n = 1 and 0.8 pA at n = 10 as mean plus
3 sigma of 30 mismatch samples at tt. The offset is constant, so you remove it
by subtracting a frame taken with no cell current, as the frames benches do.

The untrimmed error at the corners is C_F's tolerance. The kit's MIM model puts
C_F at 227 fF at ss_cold and 175 fF at ff_hot, while the reader divides by the
nominal 200 fF. At tt the extraction adds 4.3 fF between in and vint to C_F,
which reads 2.1% low. The design notes explain both.

Each block's shortest bench was also run at the crossings of the
specification's ranges and at the ends of the vcmd range (`make crossings`).
The results are in doc/crossings.rst. Open items are listed, each with its
reason, in `signoff/pending`.

![Three frames at typical](doc/frames_tt.png)

The plot is written by `make frames` from a run at tt with the extracted core.

## Using it

You need the tools of this machine's image (ngspice, Yosys, Magic, netgen,
KLayout, the SKY130 PDK under `$PDK_ROOT`) and the project's sign-off command, `signoff`, which judges every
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
| layout/ | The integrator core's layout scripts and its plot |
| rtl/ | The phase sequencer in SystemVerilog |
| benches/ | Plain ngspice testbenches, one per figure of the specification |
| deltacharge/ | Python: gm/ID tables, netlist converter, CDS reader, noise estimate, loop margins, crossing table |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | Sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| crossings/ | Configuration of the runs at the crossings of the specification's ranges, outside CI |
| doc/ | Design review, design notes and plots |
