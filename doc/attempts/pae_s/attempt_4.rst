pae_s, attempt 4: common gate biased from vdd_io, class AB in S
================================================================

What was tried
--------------

Common gate biased from vdd_io (vc_main 1.82 V at tt through a near-threshold
replica), main stage 2 x 300 um / 0.13 um under 2 x 600 um / 0.45 um, class AB in
S, output network solved for about 119 + j6 ohm at the drains in S with S2
switching 0.43 pF. Each try below is comp_s at tt on the schematic (signoff sim,
or a scratch copy of its deck where marked), with the S gain at ss_hot from ac_s.

.. list-table::
   :header-rows: 1

   * - Try
     - gain_s at ss_hot
     - OP1dB
     - PAE
   * - 10 main units (3.8 mA a side), signoff sim
     - 11.1 dB
     - 8.0 dBm
     - 12.8 %
   * - 12 main units, signoff sim
     - 13.2 dB
     - 7.4 dBm
     - 11.8 %
   * - 10 main units, input matched nearer 3 GHz, scratch
     - 12.7 dB
     - 8.0 dBm
     - 13.0 %
   * - as above with 8 driver units, scratch
     - 11.3 dB
     - 8.0 dBm
     - 13.5 %
   * - 10 main units, 800 um common gate, scratch
     - not run
     - 8.1 dBm
     - 12.5 %
   * - 11 main units, about 93 ohm drain load, scratch
     - 13.0 dB
     - 7.6 dBm
     - 11.5 %
   * - 11 main units (4.5 mA a side), kept, signoff sim
     - 13.3 dB
     - 7.6 dBm
     - 12.2 % (12.1 % with the faster bias fast charge)

At the compression level the common-source drain falls to 0.21 V with 0.28 V
left across the common gate at the current peak, so the stack sets the knee
rather than the load. A lower drain load compresses earlier, a wider common gate
loses more current in its own capacitance, and vc_main is held near 1.8 V by the
off common source's drain limit. Each S unit of main current adds about 1.2 dB of
gain and costs about half a point of PAE, and the driver and bias draw about
15 mW that the main stage's 6 mW of output cannot carry to 15 %. The figures at
ss_hot and ff_cold are in the results table of the README.

On the drawn core
-----------------

These are not attempts at the row, but they move its figure. The first extraction of
the drawn core met the row at tt: 15.3 % at 9.7 dBm (comp_s by signoff sim on Magic's
extraction), because the drawn fingers carry far less gate resistance than the
schematic's many-finger devices did in the kit's model. That core failed k_x at ff_cold
(0.69), and the damping that holds it, 48 ohm from each common gate to vc_main with C9
removed, lets the gate follow the drain at 3 GHz: 8.4 % at 5.7 dBm at tt, 9.2 % at
ss_hot and 7.8 % at ff_cold (comp_s by signoff sim, extracted). A damping that acts in
the X state only, such as a capacitor across the common gates that a switch connects in
S, would give the S band back its undamped gate. The design notes (Drawn core) give the
study.

Next
----

The study of the stage alone reached 20.2 % at tt with ideal drive. The chain loses
the difference to the driver and bias overhead and to the S gain that ss_hot needs.
A driver that scales its current with the band more steeply, or an input match that
gives S its gain without main current, are the next steps, and both change the
plan's budgets.

Compression reference
---------------------

These are not attempts at the row either. The compression benches now start from the
operating point with static controls and take their small-signal reference from a first
level that agrees with an AC line of the same deck (design notes, Controller and
benches). Before, the first level read 0.16 dB (tt) and 0.39 dB (ss_hot) below ac_s
while the bias still settled after the wake, so compression was read against a gain that
was too low. On the same design (signoff sim of comp_s, extracted core) op1db_s at tt
fell from 6.03 to 5.41 dBm and pae_s from 8.78 to 7.97 %, and at ss_hot from 6.40 to
5.55 dBm and from 9.14 to 8.10 %.
