Gate drive and mirror noise of the reference
============================================

The landed reference drove its mirror gate line (pgate) from a two-stage Miller op-amp whose second stage, an NMOS common-source stage, was referred to VSS. Above the loop's bandwidth the Miller capacitor tied pgate to that stage, so ripple on VDD landed on the source-gate voltage of every mirror device, and only the loop gain (about 29 dB at 10 kHz) rejected it. Its 8 um by 8 um mirror devices also carried most of the output noise: MB gave 51% of the noise power, MR 22% and MA 6%, the op-amp's input pair 15.5%.

The chosen circuit drives pgate from a single-stage current-mirror op-amp. The PMOS input pair (280 um by 10 um a device, bulk on its own tail) feeds two NMOS diodes (24 um by 48 um, widened to 48 um by 48 um with the 4 + 32 npn pair, as the last section describes). M4C copies M2's current out of pgate, and M3C with the PMOS mirror MP3 and MP3C (8 um by 64 um) copies M1's current into it. pgate is then the op-amp's only high-impedance node. A 48 um by 48 um sg13_hv_pmos in inversion (MCG) and the mirror units' own gate capacitance tie it to VDD, so it sets the loop's dominant pole and holds the source-gate voltage of the mirrors constant above the loop's bandwidth. Every device on pgate is one unit, a 16 um by 16 um sg13_hv_pmos under a 300 kOhm rppd degeneration resistor (0.5 um by 581 um, about 0.75 V at 2.5 uA). The resistor, not the transistor, then sets most of the unit's current and of its noise. The op-amp's tail is two units (5 uA) without a cascode. The cascode bias comes from MPC, a unit under 450 kOhm, so that pcas follows the units' own drop and each unit stays 0.20 V to 0.25 V above its saturation voltage at every corner and crossing.

Options
-------

Each option below was run on the nominal models at the three corners, with signoff's simulator options, by ``python3 benches/gate_drive_study.py``. It types out each option from the landed netlist (benches/gate_drive_study_before.spice) and measures the noise from 0.1 Hz to 10 Hz, the PSRR at three frequencies, the phase margin of the return ratio at pgate (as the stability bench), and the supply current at the mid codes. The added area is the difference of ``python3 -m avegap.area`` between the option's netlist and the landed one. Options A to K start from a plain operating point, because their nodes differ from the landed node sets. They keep the 1 um wide degeneration resistors with which they were first run, and the added area counts them so. The last row is the schematic as committed, with its node sets. It alone carries the kit's npn self-heating default (selft=1), which the other rows leave at selft=0 as the landed schematic did; a whole signoff run moved VREF by 65 uV and no row's figure by more between the two.

.. list-table::
   :header-rows: 1
   :widths: 6 8 8 18 9 8 9

   * - Option
     - Corner
     - Noise (uV)
     - PSRR 10 kHz / 100 kHz / 1 MHz (dB)
     - Phase margin (deg)
     - Supply (uA)
     - Added area (um2)
   * - before
     - tt
     - 79.7
     - 21.1 / 8.8 / 17.9
     - 70.0
     - 27.9
     - +0
   * - before
     - ss_cold
     - 78.3
     - 21.1 / 9.4 / 16.7
     - 69.9
     - 25.4
     - +0
   * - before
     - ff_hot
     - 81.6
     - 20.8 / 8.0 / 20.2
     - 70.6
     - 30.6
     - +0
   * - A
     - tt
     - 16.9
     - 53.8 / 39.1 / 39.6
     - 36.6
     - 25.5
     - +33319
   * - A
     - ss_cold
     - 15.5
     - 51.8 / 39.3 / 40.4
     - 39.3
     - 23.3
     - +33319
   * - A
     - ff_hot
     - 71.9
     - 50.6 / 39.9 / 39.1
     - 76.1
     - 28.0
     - +33319
   * - B
     - tt
     - 16.8
     - 24.8 / 6.6 / 40.5
     - 29.2
     - 25.2
     - +33361
   * - B
     - ss_cold
     - 14.9
     - 24.0 / 5.1 / 41.1
     - 27.6
     - 22.9
     - +33361
   * - B
     - ff_hot
     - 19.5
     - 25.4 / 10.6 / 39.9
     - 30.3
     - 27.7
     - +33361
   * - C
     - tt
     - 16.9
     - 52.9 / 38.2 / 39.4
     - 36.1
     - 25.2
     - +33361
   * - C
     - ss_cold
     - 14.8
     - 52.5 / 38.8 / 39.8
     - 34.5
     - 22.9
     - +33361
   * - C
     - ff_hot
     - 71.9
     - 46.4 / 39.9 / 39.0
     - 76.1
     - 27.6
     - +33361
   * - D
     - tt
     - 16.9
     - 53.7 / 40.2 / 39.8
     - 58.5
     - 25.5
     - +37706
   * - D
     - ss_cold
     - 15.5
     - 51.3 / 40.7 / 40.5
     - 60.8
     - 23.3
     - +37706
   * - D
     - ff_hot
     - 71.9
     - 51.9 / 40.3 / 39.3
     - 85.1
     - 28.0
     - +37706
   * - E
     - tt
     - 15.3
     - 53.2 / 39.7 / 39.6
     - 360.0
     - 25.5
     - +56812
   * - E
     - ss_cold
     - 14.4
     - 51.3 / 40.6 / 40.5
     - 6.3
     - 23.3
     - +56812
   * - E
     - ff_hot
     - 17.7
     - 53.8 / 39.5 / 39.1
     - 354.3
     - 28.0
     - +56812
   * - F
     - tt
     - 15.7
     - 53.8 / 39.7 / 39.8
     - 6.5
     - 30.5
     - +63878
   * - F
     - ss_cold
     - 14.7
     - 51.8 / 40.7 / 40.5
     - 14.4
     - 27.8
     - +63878
   * - F
     - ff_hot
     - 18.1
     - 54.5 / 39.5 / 39.3
     - 359.2
     - 33.5
     - +63878
   * - G
     - tt
     - 16.8
     - 54.1 / 38.5 / 39.7
     - 26.9
     - 30.5
     - +53412
   * - G
     - ss_cold
     - 15.5
     - 52.4 / 38.4 / 40.4
     - 30.0
     - 27.8
     - +53412
   * - G
     - ff_hot
     - 19.9
     - 54.9 / 37.6 / 39.2
     - 27.1
     - 33.5
     - +53412
   * - H
     - tt
     - 19.0
     - 54.2 / 39.9 / 39.6
     - 45.6
     - 30.5
     - +52097
   * - H
     - ss_cold
     - 17.1
     - 52.4 / 39.4 / 40.4
     - 45.2
     - 27.8
     - +52097
   * - H
     - ff_hot
     - 23.0
     - 54.9 / 39.1 / 39.2
     - 48.8
     - 33.5
     - +52097
   * - I
     - tt
     - 16.9
     - 53.4 / 40.0 / 39.7
     - 62.5
     - 30.2
     - +56968
   * - I
     - ss_cold
     - 14.8
     - 52.8 / 40.1 / 40.1
     - 59.8
     - 27.5
     - +56968
   * - I
     - ff_hot
     - 19.9
     - 53.6 / 39.8 / 39.4
     - 65.1
     - 33.2
     - +56968
   * - J
     - tt
     - 15.8
     - 53.4 / 42.6 / 41.3
     - 56.6
     - 30.1
     - +64326
   * - J
     - ss_cold
     - 13.9
     - 52.7 / 42.9 / 41.9
     - 54.0
     - 27.4
     - +64326
   * - J
     - ff_hot
     - 18.8
     - 53.7 / 42.0 / 40.7
     - 58.9
     - 33.1
     - +64326
   * - K
     - tt
     - 14.0
     - 53.5 / 42.9 / 41.4
     - 67.6
     - 30.2
     - +71130
   * - K
     - ss_cold
     - 12.2
     - 52.8 / 43.5 / 42.0
     - 65.1
     - 27.4
     - +71130
   * - K
     - ff_hot
     - 16.7
     - 53.8 / 42.3 / 40.9
     - 70.0
     - 33.1
     - +71130
   * - chosen
     - tt
     - 14.9
     - 54.0 / 38.9 / 38.8
     - 66.7
     - 31.5
     - +37881
   * - chosen
     - ss_cold
     - 13.0
     - 53.4 / 39.0 / 39.0
     - 64.1
     - 28.7
     - +37881
   * - chosen
     - ff_hot
     - 17.7
     - 54.4 / 38.8 / 38.5
     - 69.2
     - 34.7
     - +37881

The options are:

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - Option
     - Change
   * - before
     - landed two-stage Miller op-amp, 8/8 mirror devices
   * - A
     - single-stage mirror op-amp on pgate, 30 um cmim to VDD, 200 kOhm units
   * - B
     - A with the pair's bulk on VDD and no tail cascode
   * - C
     - A with no tail cascode
   * - D
     - A with a 60 um cmim
   * - E
     - A with NMOS mirrors 32/64 and PMOS mirror 16/128
   * - F
     - E with a 5 uA tail and a 60 um cmim
   * - G
     - F with PMOS mirror 8/64 and a 45 um cmim
   * - H
     - F with PMOS mirror 8/32 and a 45 um cmim
   * - I
     - G with a 56 um PMOS gate capacitor
   * - J
     - I with a 40 um PMOS capacitor and 300 kOhm units
   * - K
     - J with a 56 um capacitor and pair 280/10
   * - chosen
     - K with 24/48 NMOS mirrors, a 48 um capacitor, 0.5 um wide resistors, no tail cascode, MPC a degenerated unit and MSH half a unit, as in schematics/bandgap_ref.sch

Notes on the runs:

- A phase margin near 0 or 360 deg means that the return ratio crossed 0 dB with its phase wrapped past -180 deg. Transients with a 20 nA, 2 us pulse into pgate, run outside this script, rang for more than 150 us for E at tt and grew for F at ff_hot, so those loops are unstable or nearly so.
- Option A at ff_hot reads 71.9 uV because the input pair's drain lies above its tail there: the 8 um by 64 um NMOS diodes need 1.0 V of gate voltage, while the tail sits only 1.05 V above VSS at 125 C. Wider NMOS diodes (E onward) fix it.
- B ties the pair's bulk to VDD to raise the tail, and its PSRR falls to 25 dB at 10 kHz. The likely path is the pair's large gate-bulk capacitance, which couples VDD ripple into nodes a and tap, whose impedances differ; this path was not isolated by a run of its own. The pair's bulk stays on its tail.
- Removing the tail cascode (C) costs little PSRR, so the tail cascode is kept only for headroom margin.
- The long-channel mirrors of the op-amp set poles near 100 kHz. A smaller PMOS mirror (H) is faster but noisier, so the phase margin is bought with gate capacitance to VDD instead, cheaper as a MOS capacitor (I onward) than as cap_cmim, and with more degeneration (J), which lowers the units' transconductance and the noise together.

Choice
------

The chosen circuit meets both goals at every corner with margin, 17.7 uV against 20 uV at ff_hot, and 53.4 dB against 40 dB at ss_cold, with a phase margin of at least 64 deg, and it keeps every other row met on the schematic (see README). K has slightly less noise and PSRR at 100 kHz, but the NMOS diodes of 24 um by 48 um and the 48 um capacitor take 4,400 um2 less gate area for 1.0 uV more noise at ff_hot. The cost is area. The estimate of ``python3 -m avegap.area build/netlists/bandgap_ref.spice`` grows from 27,800 um2 before the change to 65,700 um2, against the goal of 40,000 um2. The input pair (5,600 um2 of gate), the four NMOS diodes (4,600 um2), the mirror units (2,900 um2), the capacitor (2,300 um2) and the degeneration resistors (3,900 um2) make up most of the growth. The noise budget is set by the pair, which gives 37% of the noise power at tt, so a smaller pair would need a lower-noise topology, for example a chopped amplifier, to keep the noise goal.

After the 4 + 32 npn pair
-------------------------

The 4 + 32 npn pair runs each Q1 unit at a quarter of the old current density, so the op-amp's common mode, Vbe of Q1, fell by about 35 mV and the input pair's source with it. With the 24 um by 48 um NMOS diodes the pair's source-drain voltage then lay only 10 mV above its saturation voltage at ff_hot and 46 mV below it at sf with bcs passives, 125 C and 3.6 V, where the pair's output conductance rose tenfold. The diodes and their copies are therefore 48 um by 48 um (twelve fingers of 4 um) in schematics/bandgap_ref.sch, which lowers their gate voltage by about 0.13 V. Their length is unchanged, and the drain flicker noise of a long device in strong inversion goes as the inverse square of its length, so the widening leaves it about where it was. On the nominal models the pair now sits 138 mV above saturation at ff_hot and 84 mV at the sf crossing, the least of eight corners and crossings. ``signoff run signoff/bandgap_ref.toml`` gives 18.31 uV of noise at ff_hot (19.03 uV with the 24 um diodes and the 4 + 32 pair), 53.29 dB of PSRR at 10 kHz at ss_cold and a phase margin of 62.09 deg at ss_cold. The diodes add 4,600 um2 of gate area, and the area estimate grows to 80,500 um2 with the 36 npn units.
