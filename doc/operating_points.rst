==========================
TOLUMA operating points
==========================

1. Typical corner
=================

The table gives the operating point of the main devices at tt (1.80 V, 27 °C) on the schematic, with the trim word at code 8, the replica on and swap low, and the LO inputs idle, so the mixer switches sit at the LO crossing. It was made by ``make record-optable`` (``signoff sim --schematic signoff/toluma.toml optable --corner tt``), whose output is kept in ``doc/records/record-optable.txt``. With swap low the replica gates carry +dV and -dV, so its two devices differ in current. The front-end draws 22.4 mA in this state.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Device
     - Id (mA)
     - gm (mS)
     - gm/Id (1/V)
     - Vds - Vdsat (V)
   * - LNA M1, 320 um / 0.15 um
     - 7.50
     - 82.7
     - 11.0
     - 1.16
   * - replica device on rep_p, 80 um / 0.15 um
     - 1.08
     - 14.8
     - 13.7
     - 1.44
   * - replica device on rep_n, 80 um / 0.15 um
     - 2.88
     - 26.3
     - 9.14
     - 1.17
   * - replica tail, 4760 um / 0.7 um
     - 3.95
     - 73.3
     - 18.5
     - 0.08
   * - mixer gm device, 100 um / 0.15 um
     - 3.15
     - 38.9
     - 12.3
     - 0.45
   * - mixer switch at the LO crossing, 60 um / 0.15 um
     - 1.58
     - 21.5
     - 13.6
     - 0.76
   * - IF follower, 80 um / 0.15 um
     - 0.95
     - 13.7
     - 14.4
     - 1.14
   * - IF follower sink, 80 um / 0.15 um
     - 0.95
     - 12.9
     - 13.5
     - 0.48
   * - LO buffer pair device, 100 um / 0.15 um
     - 1.16
     - 16.4
     - 14.2
     - 0.86
   * - LO buffer tail mirror, 40 um / 0.15 um
     - 0.77
     - 8.8
     - 11.4
     - 0.34
   * - bias_gen transconductor, 16 um / 0.15 um
     - 0.42
     - 4.3
     - 10.2
     - 0.72

2. Replica headroom
===================

The replica's headroom was recorded by ``make record-headroom`` at the two slow corners, at the word found there by the search and with the replica on. The tail keeps 59 mV above Vdsat at ss_cold and 70 mV at ss_hot, and every string device at least 0.38 V.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Vds - Vdsat (V)
     - ss_cold, code 8
     - ss_hot, code 6
   * - replica tail
     - 0.059
     - 0.070
   * - gate string sink
     - 0.501
     - 0.382
   * - k string sink
     - 0.521
     - 0.392
   * - string top-up pfet
     - 0.528
     - 0.405
