Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the requirements and the plan alone, by reading and hand calculation. A second review of the plan added the cases S1 to S3. Each finding below was checked against the plan and the kit, and the plan was fixed where it held. No limit was eased.

Figures are from the schematics, in runs of ``signoff sim signoff/misdet.toml BENCH --corner CORNER``. The bench is named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - ss_cold, mode 0, 25 mV. With V0 near 0.2 V at tt, a PTAT V0 falls to 0.17 V at -20 C and 25 mV reads under the window. Replica mismatch fails the mismatch row at tt.
     - high
     - V0 = 0.30 V at tt, PTAT, reference resistor rppd like Rl, replica four times M1.
     - v0: V0 = 0.325 V at tt, 0.245 V at ss_cold, 0.431 V at ff_hot. transfer: lowest amplitude covered 0 mV at tt. The model's mismatch rows wait for the model.
   * - DR2
     - ff_hot, mode 3, 4 GHz. 10 uA at the window top drives M1 to an inversion coefficient near 1 and the chord slope to about 6 V/V.
     - high
     - Mean current at the window top 2 uA or less, Cc large against Cg.
     - Window top is 1.7 uA (N Rl = 500 kohm). peak_ic (project row peak_inversion, 0.3 or less): 0.29 at tt, 0.19 at ff_hot, and 0.56 at ss_cold, which is open in signoff/pending. The specific current is taken where gm/Id falls to 0.618 of its maximum. slope: 9.69 V/V at tt, 11.20 V/V at ss_cold, 7.94 V/V at ff_hot. zin: Cin 7.9 fF or less.
   * - DR3
     - Bisection with no stored bounds cycles between two modes when only one or two modes cover the amplitude.
     - high
     - Successive approximation with low and high bound registers, reset when they cross and after every decided cycle.
     - Controller testbench (tests/ctrl): every start mode against every contiguous set of valid modes, 0 failures in 32850 checks. loop: 5 decisions at tt, ss_cold and ff_hot after the 250 mV step (the first samples the output before the step), and no miss.
   * - DR4
     - ff_hot, power-down with a carrier on rf. Pulling the mirror gates to vdd leaves M1 a drain supply, and it rectifies up to 1.6 uA.
     - high
     - pd header in series with the mirror's sources.
     - supply: 41.9 nA at ff_hot with 400 mV on rf.
   * - DR5
     - The ladder sinks iladder from g_rep, so the replica carries irep - iladder and V0 halves.
     - medium
     - Matched legs source irep + iladder into g_rep and sink iladder at the foot.
     - v0: V0 as under DR1. The reference's sink is forced to the feed's drain voltage by an amplifier (0.75% spread from 0.12 to 0.8 V at tt).
   * - DR6
     - ss_cold, wake in mode 3. Reference, gate bias and output settle one after another in 1.06 to 1.16 us.
     - high
     - Wake budget set at ss_cold, Rl Cf 12 ns at tt, gate time constant Rb (Cc + Cg) near 8 ns, bench in modes 3 and 7.
     - wake: 388 ns at tt, 591 ns at ss_cold, 249 ns at ff_hot, worst of modes 3 and 7.
   * - DR7
     - ss_cold, a held mode low in its window. Blanking of four cycles ends before the output has settled and the held mode is lost.
     - medium
     - Synchronised pd release and five cycles of blanking.
     - Controller testbench: mode held across pd with the clock running or stopped. loop: the mode stays 7 through the second power-down, and the search after the wake starts from it, at tt, ss_cold and ff_hot.
   * - DR8
     - ss_cold, a step from 25 to 250 mV with Rl Cf = 48 ns leaves 7% of the step at the sample, so valid rises on the wrong mode.
     - medium
     - Rl Cf of 12 ns at tt.
     - loop counts decisions to the first valid that holds until the next event.
   * - DR9
     - ff_hot, power-down. The controller's flops leak tens of nA, so 100 nA is met only by leaving the logic out.
     - medium
     - The supply row counts every supply once the flow exists.
     - Not built yet: listed in signoff/pending.
   * - DR10
     - CI time near 140 CPU minutes.
     - medium
     - One wake and two events in the loop, ramps in the transfer, faults aimed at short benches.
     - Sign-off run time is recorded in the README.
   * - DR11
     - The drains of M1 and the replica differ by 0.4 V and DIBL moves IB0 by up to two times.
     - high
     - M1 and the replica cascoded alike. The cascode bias is a diode on vsrc in det_core, so the drains track vsrc.
     - v0 at tt: V0 = 0.312 V at 1.08 V and 0.336 V at 1.32 V.
   * - DR12
     - ff_hot, mode 7. g_rep near 0.27 V puts the ladder's foot near 0.1 V.
     - medium
     - Shared source node vsrc near 0.19 V (see S2).
     - v0: foot at 0.376 V at tt, 0.447 V at ss_cold, 0.315 V at ff_hot.
   * - S1
     - ff_hot, power-down. Some 16 flops of the controller leak 160 nA to 1.6 uA, above the whole limit.
     - high
     - Held. A scratch run of the kit's sg13g2_dfrbp_1 at ff_hot gave 26 nA for one flop (mean of two states), so the 19 flops of the controller would draw about 500 nA. Not built yet: the controller needs a supply switched off in power-down, with the mode kept in a few low-leakage latches on vdd. This goes with the flow.
     - Listed in signoff/pending (controller_cells_in_supply).
   * - S2
     - ff_hot, mode 7. A 2 uA window top needs IB0 near 30 nA, which the 0.13 um nMOS reaches near Vgs = 0, so the ladder's sink has no headroom.
     - high
     - Held: an Id-Vgs sweep gave 34 mV at ff_hot. M1 and the replica share vsrc, lifted near 0.19 V by 10 kohm with a 15 uA standing current and 1 pF.
     - v0: foot 0.315 V at ff_hot. transfer: highest amplitude 282.7 mV at tt.
   * - S3
     - A decision clock left running in power-down switches more charge than 100 nA pays for.
     - medium
     - Held in part. The controller gates its clock at the root while pd is high, with a latch-based gate, so only the two synchroniser flops and the gate see the clock. A scratch run of the kit's sg13g2_slgcp_1 with a running 4 MHz clock still drew 70 nA at ff_hot, so the clock must also stop at the macro's edge in power-down. This goes with the switched supply of S1.
     - Controller testbench runs pd with the clock running and stopped. The supply bench does not yet hold the controller's cells (S1).
