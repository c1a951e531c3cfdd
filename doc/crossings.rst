Crossings
=========

CI judges cadrung at tt, ss and ff, where process, supply, temperature and the passives move together. The
crossings below pull them apart, as the specification's ranges allow. They are run once, outside CI, by
``make crossings`` from ``crossings/cadrung_crossings.toml``, with the extracted ladder. Each figure below
comes from that run at revision df3c534 (29 minutes on 8 cores), unless a line says otherwise. The limits are the specification's and the project's own rows.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - AVDD
     - DVDD
     - Temperature
     - Resistors and capacitors
   * - fs_cold
     - fs
     - 3.6 V
     - 1.62 V
     - -40 C
     - typical
   * - sf_hot
     - sf
     - 3.0 V
     - 1.98 V
     - 85 C
     - typical
   * - ss_low_rc
     - ss
     - 3.0 V
     - 1.62 V
     - -40 C
     - low
   * - ff_low_supply
     - ff
     - 3.0 V
     - 1.62 V
     - 85 C
     - low

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Figures
     - Limit
   * - Level shifter and driver delay, worst edge
     - ``shifter``
     - 2.23 ns at fs_cold, 2.54 ns at sf_hot
     - 20 ns
   * - PD to PD_AV through the power-down shifter, worst edge
     - ``shifter``
     - 1.46 ns at fs_cold, 2.01 ns at sf_hot
     - 20 ns
   * - INL, end-point fit over codes 128 to 1023
     - ``static``
     - 0.250 LSB at ss_low_rc, 0.263 LSB at ff_low_supply
     - 1 LSB
   * - DNL
     - ``static``
     - 0.040 LSB at ss_low_rc, 0.038 LSB at ff_low_supply
     - 0.5 LSB
   * - Bias start-up from its power-down state
     - ``startup``
     - 0.23 us at ss_low_rc, 0.25 us at ff_low_supply
     - 5 us
   * - Phase margin at 5 pF
     - ``stability``
     - 83.0 deg at ss_low_rc, 82.9 deg at ff_low_supply
     - 50 deg
   * - Peak of VOUT above its final level during wake-up at code 0, five mismatch samples
     - ``settling``
     - -0.153 to -0.003 LSB at tt, -1.40 to 0.115 LSB at ss
     - 1 LSB

Every row holds at its crossings. The INL rises from 0.17 to 0.19 LSB at the CI corners to 0.25 to 0.26 LSB
here, because low resistors make the switches' share of each cell larger. The output floor at code 0 is 4.6 mV
at ss_low_rc and 13.4 mV at ff_low_supply, and every code from code 7 and code 28 up lies within 1 LSB of the
end-point line.

The kick reads below zero in nine of the ten samples, because VOUT rises from below and is still short of its
final level at the end of the wake-up window. The sample with the most negative offset at ss rises 0.115 LSB
above its final level. The full-scale settling time of the same samples was 3.38 to 5.02 us at tt and 4.53 to
6.42 us at ss, against the stretch limit of 5 us.

Mended at the crossings
-----------------------

In the first run of the mismatch samples, the fifth sample at tt and at ss was voided by the settling bench's
guard, which held the level at code 1023 within 8 LSB of ideal. The untrimmed offset of those samples put it 8.4
and 8.1 LSB low, a working converter. The guard now allows 32 LSB, against the 128 LSB or more of a sleeping
output or a lost segment, and the two samples were run again by hand from the same decks with the new guard.
