.. Written by python3 -m deltacharge.results from build/signoff/headstage/report.json; do not edit by hand.

Sign-off verdict of that run: OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Status
   * - Input-referred noise at 10 kS/s with CDS, n = 10 (.noise estimate)
     - at most 1 pA
     - 0.1891 pA
     - 0.1793 pA
     - 0.202 pA
     - schematic
     - met
   * - Nonlinearity over +-500 pA at n = 1, share of 500 pA full scale
     - at most 0.3 %
     - 0.0091 %
     - 0.0028 %
     - 0.0684 %
     - schematic
     - met
   * - Integration-node leakage error, output 0.2 V from reset level
     - at most 10 pA
     - 
     - 
     - 0.3737 pA
     - schematic
     - met
   * - Clamp offset, untrimmed, mean +- 3 sigma of mismatch
     - -8 to 8 mV
     - -5.141 mV and 4.806 mV (3sigma of 30 samples)
     - 
     - 
     - schematic
     - met
   * - Integrator phase margin in reset (unity feedback) with the sensor model
     - at least 55 deg
     - 65.93 deg
     - 70.49 deg
     - 60.65 deg
     - schematic
     - met
   * - Channel power, frame average
     - at most 400 uW
     - 246.7 uW
     - 
     - 
     - schematic
     - met
   * - Channel model against transistors, CDS output for 100 pA at n = 1
     - at most 2 %
     - 0.0208 %
     - 0.0098 %
     - 0.0189 %
     - schematic
     - met
   * - Input-referred noise at 10 kS/s with CDS, n = 10 (.noise estimate)
     - at most 0.5 pA (stretch)
     - 0.1891 pA
     - 0.1793 pA
     - 0.202 pA
     - schematic
     - stretch, not judged
   * - Integration-node leakage error, output 0.2 V from reset level
     - at most 2 pA (stretch)
     - 
     - 
     - 0.3737 pA
     - schematic
     - stretch, not judged
   * - Three frames at n = 1 (0, 100 pA, -300 pA), worst error of the recovered current
     - at most 3 %
     - 1.666 %
     - 
     - 
     - schematic
     - met
   * - Three frames at n = 1, worst error of the recovered current, untrimmed C_F
     - at most 20 %
     - 1.666 %
     - 13.27 %
     - 12.18 %
     - schematic
     - met
   * - Post-amplifier phase margin, n = 1 and n = 10, tracking and holding load
     - at least 55 deg
     - 92.71 deg
     - 92.45 deg
     - 92.82 deg
     - schematic
     - met
   * - Sample-and-hold buffer phase margin into its output load
     - at least 55 deg
     - 70.33 deg
     - 73.6 deg
     - 64.2 deg
     - schematic
     - met
   * - Bias current within 5% of final after the supply ramp
     - at most 20 us
     - 7.889 us
     - 8.939 us
     - 6.926 us
     - schematic
     - met
   * - Sequencer self-checking bench and reset test, failures
     - at most 0
     - 0
     - 
     - 
     - command bench
     - met
   * - Sequencer worst setup slack, slow and fast corners
     - at least 0 ns
     - 1498 ns
     - 
     - 
     - command bench
     - met
   * - Sequencer worst hold slack, slow and fast corners
     - at least 0 ns
     - 0.279 ns
     - 
     - 
     - command bench
     - met
   * - Sequencer routing violations
     - at most 0
     - 0
     - 
     - 
     - command bench
     - met
   * - Five frames at n = 10 (0, -50, -25, 25 and 50 pA), worst error of the recovered current, untrimmed C_F
     - at most 20 %
     - 1.984 %
     - 13.81 %
     - 10.93 %
     - schematic
     - met
   * - Integration-node leakage, in at vcmd and 4 mV either side, vint 0.2 V either side, with the n+ or the p+ junction current on in doubled
     - at most 2 pA
     - 
     - 
     - 0.6223 pA
     - schematic
     - met
   * - Nonlinearity over +-50 pA at n = 10, five frames in ascending order (0, -50, -25, 25 and 50 pA), share of 50 pA full scale
     - at most 0.3 %
     - 0.0766 %
     - 0.1812 %
     - 0.2699 %
     - schematic
     - met
   * - Input-referred current of 10 mV peak on vdd at n = 10, worst over 10 Hz to 10 MHz with the CDS weight
     - at most 1 pA
     - 0.861 pA
     - 0.9798 pA
     - 0.7096 pA
     - schematic
     - met
   * - 100 pA at n = 1 after a 30 pA frame at n = 10 and a 5 nA overload, change from the undisturbed 100 pA frame
     - at most 3 %
     - 0.0081 %
     - 0.0058 %
     - 0.0229 %
     - schematic
     - met
   * - 100 pA at n = 1 in the first frame after power-up, rst_n released 200 us after the supply is up, change from the settled channel's frame
     - -1 to 1 %
     - -0.0069 %
     - 0.0059 %
     - -0.0032 %
     - schematic
     - met
   * - Offset between the two sample-and-hold stages referred to the input current at n = 1, mean +- 3 sigma of mismatch
     - -10 to 10 pA
     - -7.51 pA and 7.37 pA (3sigma of 30 samples)
     - 
     - 
     - schematic
     - met
   * - 1 pF range at n = 1 (0, +-1.25 nA, +-2.5 nA), worst error of the recovered current at the nominal 1 pF
     - at most 3 %
     - 2.255 %
     - 
     - 
     - schematic
     - met
   * - 1 pF range at n = 1 (0, +-1.25 nA, +-2.5 nA), worst error of the recovered current, untrimmed C_F
     - at most 20 %
     - 2.255 %
     - 13.75 %
     - 11.37 %
     - schematic
     - met
   * - Nonlinearity over +-2.5 nA at n = 1 in the 1 pF range, share of 2.5 nA full scale
     - at most 0.3 %
     - 0.0057 %
     - 0.0036 %
     - 0.0638 %
     - schematic
     - met
   * - 100 pA at n = 1 in the 200 fF range after five 1 pF frames up to 2.5 nA, change from the undisturbed 100 pA frame
     - at most 3 %
     - 0.1238 %
     - 0.0674 %
     - 0.1688 %
     - schematic
     - met
   * - Input-referred noise at 10 kS/s with CDS, n = 10, in the 1 pF range (.noise estimate)
     - at most 1 pA
     - 0.6113 pA
     - 0.5951 pA
     - 0.6239 pA
     - schematic
     - met
   * - Input-referred current of 10 mV peak on vdd at n = 10 in the 1 pF range, worst over 10 Hz to 10 MHz with the CDS weight
     - at most 1 pA
     - 5.172 pA
     - 5.848 pA
     - 4.414 pA
     - schematic
     - missed
