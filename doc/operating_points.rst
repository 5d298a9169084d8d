==========================
TOLUMA operating points
==========================

1. Typical corner
=================

The table gives the operating point of the main devices at tt (1.80 V, 27 °C) on the schematic, with the trim word at code 8, the replica on and swap low, and the LO inputs idle, so the mixer switches sit at the LO crossing. It was made by ``make record-optable`` (``signoff sim signoff/toluma.toml optable --corner tt``), whose output is kept in ``doc/records/record-optable.txt``. With swap low the replica gates carry +dV and -dV, so its two devices differ in current. The front-end draws 23.2 mA in this state. These figures come from the record made at commit ab9957a, before the trim DAC's mirrors moved to L = 1, the replica pair to 80/0.15 and the LNA's gate network to 1 kohm and 5.4 pF, and have not been taken again since.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Device
     - Id (mA)
     - gm (mS)
     - gm/Id (1/V)
     - Vds - Vdsat (V)
   * - LNA M1, 320 um / 0.15 um
     - 10.39
     - 98.2
     - 9.45
     - 1.02
   * - replica device on rep_p, 40 um / 0.15 um
     - 0.63
     - 8.24
     - 13.0
     - 1.28
   * - replica device on rep_n, 40 um / 0.15 um
     - 1.81
     - 14.3
     - 7.92
     - 0.99
   * - replica tail, 1700 um / 1 um
     - 2.44
     - 37.9
     - 15.5
     - 0.19
   * - mixer gm device, 100 um / 0.15 um
     - 3.46
     - 29.9
     - 8.64
     - 0.32
   * - mixer switch at the LO crossing, 60 um / 0.15 um
     - 1.73
     - 17.4
     - 10.1
     - 0.77
   * - IF follower, 80 um / 0.15 um
     - 1.09
     - 15.1
     - 13.8
     - 1.18
   * - IF follower sink, 80 um / 0.15 um
     - 1.09
     - 14.2
     - 12.9
     - 0.43
   * - LO buffer pair device, 100 um / 0.15 um
     - 1.24
     - 17.2
     - 13.9
     - 0.82
   * - LO buffer tail mirror, 40 um / 0.15 um
     - 0.92
     - 9.72
     - 10.6
     - 0.34
   * - bias_gen transconductor, 16 um / 0.15 um
     - 0.50
     - 4.68
     - 9.39
     - 0.73

2. Replica headroom
===================

The replica's headroom was recorded by ``make record-headroom`` at the two slow corners, at the word found there by the search and with the replica on. The tail keeps 0.15 V above Vdsat at ss_cold, and every string device at least 0.20 V.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Vds - Vdsat (V)
     - ss_cold, code 12
     - ss_hot, code 7
   * - replica tail
     - 0.151
     - 0.175
   * - gate string sink
     - 0.504
     - 0.388
   * - k string sink
     - 0.515
     - 0.384
   * - string top-up pfet
     - 0.369
     - 0.201
