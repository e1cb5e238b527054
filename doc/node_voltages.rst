Node voltages
=============

This page gives the DC operating point of the cell ``mixer`` at the corners of ``signoff/mixer.limits.toml``, in the demanding mode (``mode`` high) and in the relaxed mode (``mode`` low). It lists the voltage of every net of the cell and the terminal voltages of every npn13G2 and lv MOS device, so you can see how much room each device has below its safe operating area limits. The ``soa`` bench judges those limits at every pair of supply and temperature limits as well, and this page shows the nominal corners only.

The page is generated, so do not edit it by hand. It was written on 2026-12-22 by this command, from the netlist ``build/netlist/mixer.spice`` (SHA-256 of its cards ``4158dd0444c0806a``) and the bench ``build/benches/soa.sp`` (SHA-256 of its cards ``cf8972ffee159457``), of which only the operating points ``soa_op_demanding`` and ``soa_op_relaxed`` are used.

::

    python3 doc/node_voltages.py

Corners
-------

.. csv-table::
   :header: "Corner", "MOS", "HBT", "rppd", "cap_cmim", "Supply", "Temperature"

   tt, tt, typical, typical, typical, 2.5 V, 27 C
   slow, ss, wcs, wcs, wcs, 2.375 V, 85 C
   fast, ff, bcs, bcs, bcs, 2.625 V, -40 C
   cold, ss, wcs, wcs, wcs, 2.375 V, -40 C

Demanding mode
--------------

The ``mode`` input is high in these tables. Every voltage is in volts.

Nets in the demanding mode
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each net's voltage is given to ground. The ports come first, then the cell's inner nets.

.. csv-table::
   :header: "Net", "tt", "slow", "fast", "cold"

   ``rf``, 0.000, 0.000, 0.000, 0.000
   ``lo_p``, 0.000, 0.000, 0.000, 0.000
   ``lo_n``, 0.000, 0.000, 0.000, 0.000
   ``if_p``, 2.194, 2.055, 2.337, 2.043
   ``if_n``, 2.194, 2.055, 2.337, 2.043
   ``iref``, 1.552, 1.572, 1.544, 1.702
   ``mode``, 1.200, 1.200, 1.200, 1.200
   ``vcc``, 2.500, 2.375, 2.625, 2.375
   ``gnd``, 0.000, 0.000, 0.000, 0.000
   ``input``, 0.871, 0.832, 0.917, 0.939
   ``tail_a``, 1.192, 1.147, 1.229, 1.279
   ``vb``, 1.744, 1.666, 1.837, 1.879
   ``e1a``, 0.908, 0.870, 0.952, 0.978
   ``e1b``, 0.908, 0.870, 0.952, 0.978
   ``e2a``, 0.037, 0.038, 0.035, 0.040
   ``e2b``, 0.037, 0.038, 0.035, 0.040
   ``mirror_out``, 0.871, 0.833, 0.917, 0.939
   ``e3a``, 0.037, 0.038, 0.035, 0.040
   ``e3b``, 0.037, 0.038, 0.035, 0.040
   ``tail_b``, 1.192, 1.147, 1.229, 1.279
   ``e4a``, 0.908, 0.870, 0.952, 0.978
   ``e4b``, 0.908, 0.870, 0.952, 0.978
   ``lo_base_p``, 2.002, 1.911, 2.092, 2.157
   ``lo_base_n``, 2.002, 1.911, 2.092, 2.157
   ``load_p``, 2.347, 2.215, 2.481, 2.209
   ``load_n``, 2.347, 2.215, 2.481, 2.209
   ``lo_cm``, 2.002, 1.912, 2.092, 2.157
   ``ref_diode``, 1.200, 1.184, 1.229, 1.319
   ``ref_gate``, 0.455, 0.497, 0.415, 0.495
   ``mirror_drain``, 0.780, 0.853, 0.710, 0.856
   ``pmos_gate``, 1.794, 1.620, 1.977, 1.631
   ``extra_gate``, 0.455, 0.497, 0.415, 0.495
   ``leg_lo_cm``, 0.805, 0.883, 0.729, 0.876
   ``pmos_gate_cm``, 1.895, 1.746, 2.052, 1.700
   ``mode_n``, 0.000, 0.000, 0.000, 0.000
   ``mode_supply``, 0.790, 0.739, 0.849, 0.859
   ``replica_e1``, 0.909, 0.872, 0.954, 0.980
   ``replica_mid``, 0.872, 0.833, 0.918, 0.940
   ``replica_e2``, 0.037, 0.038, 0.036, 0.040
   ``cm_diode``, 1.581, 1.479, 1.698, 1.719

npn13G2 devices in the demanding mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VCE is the collector voltage less the emitter voltage, and VBE and VCB follow the same order. Bold marks the largest VCE at each corner, and every VCE that ties with it as printed. The largest collector-emitter voltage in this mode is 1.323 V, the VCE of ``XQC2`` at the fast corner, against the limit of 1.5 V.

.. csv-table::
   :header: "Device", "Voltage", "tt", "slow", "fast", "cold"

   ``XQ1A``, VCE, 0.284, 0.277, 0.277, 0.301
   , VBE, 0.836, 0.796, 0.884, 0.901
   , VCB, -0.552, -0.520, -0.607, -0.600
   ``XQ1B``, VCE, 0.284, 0.277, 0.277, 0.301
   , VBE, 0.836, 0.796, 0.884, 0.901
   , VCB, -0.552, -0.520, -0.607, -0.600
   ``XQ2A``, VCE, 0.834, 0.794, 0.882, **0.899**
   , VBE, 0.834, 0.794, 0.882, 0.899
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQ2B``, VCE, 0.834, 0.794, 0.882, **0.899**
   , VBE, 0.834, 0.794, 0.882, 0.899
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQ3A``, VCE, 0.834, 0.795, 0.882, **0.899**
   , VBE, 0.834, 0.794, 0.882, 0.899
   , VCB, 0.000, 0.001, 0.000, 0.000
   ``XQ3B``, VCE, 0.834, 0.795, 0.882, **0.899**
   , VBE, 0.834, 0.794, 0.882, 0.899
   , VCB, 0.000, 0.001, 0.000, 0.000
   ``XQ4A``, VCE, 0.284, 0.276, 0.277, 0.301
   , VBE, 0.836, 0.796, 0.884, 0.901
   , VCB, -0.552, -0.520, -0.607, -0.600
   ``XQ4B``, VCE, 0.284, 0.276, 0.277, 0.301
   , VBE, 0.836, 0.796, 0.884, 0.901
   , VCB, -0.552, -0.520, -0.607, -0.600
   ``XQ5A``, VCE, 1.001, **0.908**, 1.108, 0.764
   , VBE, 0.810, 0.765, 0.863, 0.877
   , VCB, 0.192, 0.143, 0.245, -0.113
   ``XQ5B``, VCE, 1.001, **0.908**, 1.108, 0.764
   , VBE, 0.810, 0.765, 0.863, 0.877
   , VCB, 0.192, 0.143, 0.245, -0.113
   ``XQ6A``, VCE, 1.001, **0.908**, 1.108, 0.764
   , VBE, 0.810, 0.765, 0.863, 0.877
   , VCB, 0.192, 0.143, 0.245, -0.113
   ``XQ6B``, VCE, 1.001, **0.908**, 1.108, 0.764
   , VBE, 0.810, 0.765, 0.863, 0.877
   , VCB, 0.192, 0.143, 0.245, -0.113
   ``XQ7A``, VCE, 1.001, **0.908**, 1.108, 0.764
   , VBE, 0.810, 0.764, 0.863, 0.877
   , VCB, 0.192, 0.143, 0.245, -0.113
   ``XQ7B``, VCE, 1.001, **0.908**, 1.108, 0.764
   , VBE, 0.810, 0.764, 0.863, 0.877
   , VCB, 0.192, 0.143, 0.245, -0.113
   ``XQ8A``, VCE, 1.001, **0.908**, 1.108, 0.764
   , VBE, 0.810, 0.764, 0.863, 0.877
   , VCB, 0.192, 0.143, 0.245, -0.113
   ``XQ8B``, VCE, 1.001, **0.908**, 1.108, 0.764
   , VBE, 0.810, 0.764, 0.863, 0.877
   , VCB, 0.192, 0.143, 0.245, -0.113
   ``XQD``, VCE, 0.745, 0.687, 0.813, 0.825
   , VBE, 0.745, 0.687, 0.813, 0.825
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQC1``, VCE, 1.013, 0.767, 1.268, 0.775
   , VBE, 0.772, 0.719, 0.834, 0.846
   , VCB, 0.242, 0.048, 0.434, -0.071
   ``XQC2``, VCE, **1.090**, 0.863, **1.323**, 0.824
   , VBE, 0.746, 0.689, 0.815, 0.826
   , VCB, 0.344, 0.174, 0.508, -0.002
   ``XQR1``, VCE, 0.835, 0.795, 0.883, **0.899**
   , VBE, 0.835, 0.795, 0.883, 0.899
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQR2``, VCE, 0.835, 0.795, 0.883, **0.899**
   , VBE, 0.835, 0.795, 0.883, 0.899
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQM1``, VCE, 0.790, 0.739, 0.849, 0.859
   , VBE, 0.790, 0.739, 0.849, 0.859
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQM2``, VCE, 0.790, 0.739, 0.849, 0.859
   , VBE, 0.790, 0.739, 0.849, 0.859
   , VCB, 0.000, 0.000, 0.000, 0.000

lv MOS devices in the demanding mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VDS is the drain voltage less the source voltage, and the other pairs follow the same order, so a PMOS device shows negative values. Bold marks the largest magnitude of any pair of any device at each corner, and every value that ties with it as printed. The largest terminal voltage in this mode is 1.200 V, the VGB of ``XMPASS`` at the tt corner, against the limit of 1.32 V.

.. csv-table::
   :header: "Device", "Voltage", "tt", "slow", "fast", "cold"

   ``XM0``, VDS, 0.455, 0.497, 0.415, 0.495
   , VGS, 0.455, 0.497, 0.415, 0.495
   , VGB, 0.455, 0.497, 0.415, 0.495
   , VDB, 0.455, 0.497, 0.415, 0.495
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, 0.000, 0.000, 0.000, 0.000
   ``XM1``, VDS, 0.780, 0.853, 0.710, 0.856
   , VGS, 0.455, 0.497, 0.415, 0.495
   , VGB, 0.455, 0.497, 0.415, 0.495
   , VDB, 0.780, 0.853, 0.710, 0.856
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.325, -0.356, -0.295, -0.362
   ``XM2``, VDS, 0.780, 0.853, 0.710, 0.856
   , VGS, 0.455, 0.497, 0.415, 0.495
   , VGB, 0.455, 0.497, 0.415, 0.495
   , VDB, 0.780, 0.853, 0.710, 0.856
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.325, -0.356, -0.295, -0.362
   ``XM3``, VDS, 0.805, 0.883, 0.729, 0.876
   , VGS, 0.455, 0.497, 0.415, 0.495
   , VGB, 0.455, 0.497, 0.415, 0.495
   , VDB, 0.805, 0.883, 0.729, 0.876
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.350, -0.386, -0.314, -0.382
   ``XMPASS``, VDS, 0.000, 0.000, 0.000, 0.000
   , VGS, 0.745, 0.703, 0.785, 0.705
   , VGB, **1.200**, **1.200**, **1.200**, **1.200**
   , VDB, 0.455, 0.497, 0.415, 0.495
   , VSB, 0.455, 0.497, 0.415, 0.495
   , VGD, 0.745, 0.703, 0.785, 0.705
   ``XMPULL``, VDS, 0.455, 0.497, 0.415, 0.495
   , VGS, 0.000, 0.000, 0.000, 0.000
   , VGB, 0.000, 0.000, 0.000, 0.000
   , VDB, 0.455, 0.497, 0.415, 0.495
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.455, -0.497, -0.415, -0.495
   ``XMINVN``, VDS, 0.000, 0.000, 0.000, 0.000
   , VGS, **1.200**, **1.200**, **1.200**, **1.200**
   , VGB, **1.200**, **1.200**, **1.200**, **1.200**
   , VDB, 0.000, 0.000, 0.000, 0.000
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, **1.200**, **1.200**, **1.200**, **1.200**
   ``XMINVP``, VDS, -0.790, -0.739, -0.849, -0.859
   , VGS, 0.410, 0.461, 0.351, 0.341
   , VGB, 0.410, 0.461, 0.351, 0.341
   , VDB, -0.790, -0.739, -0.849, -0.859
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, **1.200**, **1.200**, **1.200**, **1.200**
   ``XMP0``, VDS, -0.706, -0.755, -0.648, -0.744
   , VGS, -0.706, -0.755, -0.648, -0.744
   , VGB, -0.706, -0.755, -0.648, -0.744
   , VDB, -0.706, -0.755, -0.648, -0.744
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, 0.000, 0.000, 0.000, 0.000
   ``XMP1``, VDS, -0.756, -0.709, -0.788, -0.496
   , VGS, -0.706, -0.755, -0.648, -0.744
   , VGB, -0.706, -0.755, -0.648, -0.744
   , VDB, -0.756, -0.709, -0.788, -0.496
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, 0.049, -0.047, 0.141, -0.248
   ``XMP2``, VDS, -0.605, -0.629, -0.573, -0.675
   , VGS, -0.605, -0.629, -0.573, -0.675
   , VGB, -0.605, -0.629, -0.573, -0.675
   , VDB, -0.605, -0.629, -0.573, -0.675
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, 0.000, 0.000, 0.000, 0.000
   ``XMP3``, VDS, -0.498, -0.463, -0.533, -0.218
   , VGS, -0.605, -0.629, -0.573, -0.675
   , VGB, -0.605, -0.629, -0.573, -0.675
   , VDB, -0.498, -0.463, -0.533, -0.218
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.107, -0.165, -0.040, -0.456

Relaxed mode
------------

The ``mode`` input is low in these tables. Every voltage is in volts.

Nets in the relaxed mode
~~~~~~~~~~~~~~~~~~~~~~~~

Each net's voltage is given to ground. The ports come first, then the cell's inner nets.

.. csv-table::
   :header: "Net", "tt", "slow", "fast", "cold"

   ``rf``, 0.000, 0.000, 0.000, 0.000
   ``lo_p``, 0.000, 0.000, 0.000, 0.000
   ``lo_n``, 0.000, 0.000, 0.000, 0.000
   ``if_p``, 2.375, 2.244, 2.507, 2.240
   ``if_n``, 2.375, 2.244, 2.507, 2.240
   ``iref``, 1.553, 1.575, 1.544, 1.703
   ``mode``, 0.000, 0.000, 0.000, 0.000
   ``vcc``, 2.500, 2.375, 2.625, 2.375
   ``gnd``, 0.000, 0.000, 0.000, 0.000
   ``input``, 0.819, 0.773, 0.873, 0.888
   ``tail_a``, 1.231, 1.211, 1.253, 1.312
   ``vb``, 1.638, 1.547, 1.747, 1.777
   ``e1a``, 0.834, 0.789, 0.887, 0.904
   ``e1b``, 0.834, 0.789, 0.887, 0.904
   ``e2a``, 0.015, 0.016, 0.014, 0.016
   ``e2b``, 0.015, 0.016, 0.014, 0.016
   ``mirror_out``, 0.819, 0.773, 0.873, 0.888
   ``e3a``, 0.015, 0.016, 0.014, 0.016
   ``e3b``, 0.015, 0.016, 0.014, 0.016
   ``tail_b``, 1.231, 1.211, 1.253, 1.312
   ``e4a``, 0.834, 0.789, 0.888, 0.904
   ``e4b``, 0.834, 0.789, 0.888, 0.904
   ``lo_base_p``, 2.014, 1.943, 2.095, 2.167
   ``lo_base_n``, 2.014, 1.943, 2.095, 2.167
   ``load_p``, 2.437, 2.309, 2.566, 2.307
   ``load_n``, 2.437, 2.309, 2.566, 2.307
   ``lo_cm``, 2.014, 1.943, 2.095, 2.167
   ``ref_diode``, 1.200, 1.185, 1.229, 1.319
   ``ref_gate``, 0.455, 0.498, 0.415, 0.495
   ``mirror_drain``, 0.806, 0.886, 0.729, 0.877
   ``pmos_gate``, 1.931, 1.772, 2.098, 1.752
   ``extra_gate``, 0.000, 0.000, 0.000, 0.000
   ``leg_lo_cm``, 0.806, 0.886, 0.729, 0.877
   ``pmos_gate_cm``, 1.895, 1.746, 2.052, 1.700
   ``mode_n``, 0.791, 0.742, 0.849, 0.860
   ``mode_supply``, 0.791, 0.742, 0.849, 0.860
   ``replica_e1``, 0.834, 0.789, 0.888, 0.905
   ``replica_mid``, 0.819, 0.773, 0.874, 0.888
   ``replica_e2``, 0.015, 0.016, 0.015, 0.016
   ``cm_diode``, 1.582, 1.483, 1.698, 1.720

npn13G2 devices in the relaxed mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VCE is the collector voltage less the emitter voltage, and VBE and VCB follow the same order. Bold marks the largest VCE at each corner, and every VCE that ties with it as printed. The largest collector-emitter voltage in this mode is 1.369 V, the VCE of ``XQC1`` at the fast corner, against the limit of 1.5 V.

.. csv-table::
   :header: "Device", "Voltage", "tt", "slow", "fast", "cold"

   ``XQ1A``, VCE, 0.397, 0.422, 0.365, 0.408
   , VBE, 0.805, 0.758, 0.860, 0.873
   , VCB, -0.408, -0.336, -0.494, -0.464
   ``XQ1B``, VCE, 0.397, 0.422, 0.365, 0.408
   , VBE, 0.805, 0.758, 0.860, 0.873
   , VCB, -0.408, -0.336, -0.494, -0.464
   ``XQ2A``, VCE, 0.804, 0.757, 0.859, 0.872
   , VBE, 0.804, 0.757, 0.859, 0.872
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQ2B``, VCE, 0.804, 0.757, 0.859, 0.872
   , VBE, 0.804, 0.757, 0.859, 0.872
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQ3A``, VCE, 0.804, 0.758, 0.859, 0.872
   , VBE, 0.804, 0.757, 0.859, 0.872
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQ3B``, VCE, 0.804, 0.758, 0.859, 0.872
   , VBE, 0.804, 0.757, 0.859, 0.872
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQ4A``, VCE, 0.397, 0.422, 0.365, 0.408
   , VBE, 0.804, 0.758, 0.860, 0.873
   , VCB, -0.407, -0.336, -0.494, -0.464
   ``XQ4B``, VCE, 0.397, 0.422, 0.365, 0.408
   , VBE, 0.804, 0.758, 0.860, 0.873
   , VCB, -0.407, -0.336, -0.494, -0.464
   ``XQ5A``, VCE, **1.144**, **1.033**, 1.255, **0.927**
   , VBE, 0.783, 0.732, 0.842, 0.855
   , VCB, 0.361, 0.301, 0.412, 0.073
   ``XQ5B``, VCE, **1.144**, **1.033**, 1.255, **0.927**
   , VBE, 0.783, 0.732, 0.842, 0.855
   , VCB, 0.361, 0.301, 0.412, 0.073
   ``XQ6A``, VCE, **1.144**, **1.033**, 1.255, **0.927**
   , VBE, 0.783, 0.732, 0.842, 0.855
   , VCB, 0.361, 0.301, 0.412, 0.073
   ``XQ6B``, VCE, **1.144**, **1.033**, 1.255, **0.927**
   , VBE, 0.783, 0.732, 0.842, 0.855
   , VCB, 0.361, 0.301, 0.412, 0.073
   ``XQ7A``, VCE, **1.144**, 1.032, 1.254, **0.927**
   , VBE, 0.783, 0.732, 0.842, 0.854
   , VCB, 0.361, 0.301, 0.412, 0.073
   ``XQ7B``, VCE, **1.144**, 1.032, 1.254, **0.927**
   , VBE, 0.783, 0.732, 0.842, 0.854
   , VCB, 0.361, 0.301, 0.412, 0.073
   ``XQ8A``, VCE, **1.144**, 1.032, 1.254, **0.927**
   , VBE, 0.783, 0.732, 0.842, 0.854
   , VCB, 0.361, 0.301, 0.412, 0.073
   ``XQ8B``, VCE, **1.144**, 1.032, 1.254, **0.927**
   , VBE, 0.783, 0.732, 0.842, 0.854
   , VCB, 0.361, 0.301, 0.412, 0.073
   ``XQD``, VCE, 0.745, 0.687, 0.813, 0.825
   , VBE, 0.745, 0.687, 0.813, 0.825
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQC1``, VCE, 1.125, 0.886, **1.369**, 0.875
   , VBE, 0.746, 0.689, 0.815, 0.826
   , VCB, 0.378, 0.197, 0.554, 0.049
   ``XQC2``, VCE, 1.089, 0.860, 1.323, 0.823
   , VBE, 0.746, 0.689, 0.815, 0.826
   , VCB, 0.343, 0.171, 0.508, -0.003
   ``XQR1``, VCE, 0.804, 0.758, 0.859, 0.872
   , VBE, 0.804, 0.758, 0.859, 0.872
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQR2``, VCE, 0.804, 0.758, 0.859, 0.872
   , VBE, 0.804, 0.758, 0.859, 0.872
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQM1``, VCE, 0.791, 0.742, 0.849, 0.860
   , VBE, 0.791, 0.742, 0.849, 0.860
   , VCB, 0.000, 0.000, 0.000, 0.000
   ``XQM2``, VCE, 0.791, 0.742, 0.849, 0.860
   , VBE, 0.791, 0.742, 0.849, 0.860
   , VCB, 0.000, 0.000, 0.000, 0.000

lv MOS devices in the relaxed mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VDS is the drain voltage less the source voltage, and the other pairs follow the same order, so a PMOS device shows negative values. Bold marks the largest magnitude of any pair of any device at each corner, and every value that ties with it as printed. The largest terminal voltage in this mode is 0.886 V, the VDS of ``XM3`` at the slow corner, against the limit of 1.32 V.

.. csv-table::
   :header: "Device", "Voltage", "tt", "slow", "fast", "cold"

   ``XM0``, VDS, 0.455, 0.498, 0.415, 0.495
   , VGS, 0.455, 0.498, 0.415, 0.495
   , VGB, 0.455, 0.498, 0.415, 0.495
   , VDB, 0.455, 0.498, 0.415, 0.495
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, 0.000, 0.000, 0.000, 0.000
   ``XM1``, VDS, 0.806, **0.886**, 0.729, **0.877**
   , VGS, 0.455, 0.498, 0.415, 0.495
   , VGB, 0.455, 0.498, 0.415, 0.495
   , VDB, 0.806, **0.886**, 0.729, **0.877**
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.351, -0.388, -0.314, -0.382
   ``XM2``, VDS, 0.806, **0.886**, 0.729, **0.877**
   , VGS, 0.000, 0.000, 0.000, 0.000
   , VGB, 0.000, 0.000, 0.000, 0.000
   , VDB, 0.806, **0.886**, 0.729, **0.877**
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.806, **-0.886**, -0.729, **-0.877**
   ``XM3``, VDS, 0.806, **0.886**, 0.729, **0.877**
   , VGS, 0.455, 0.498, 0.415, 0.495
   , VGB, 0.455, 0.498, 0.415, 0.495
   , VDB, 0.806, **0.886**, 0.729, **0.877**
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.351, -0.388, -0.314, -0.382
   ``XMPASS``, VDS, 0.455, 0.498, 0.415, 0.495
   , VGS, 0.000, 0.000, 0.000, 0.000
   , VGB, 0.000, 0.000, 0.000, 0.000
   , VDB, 0.455, 0.498, 0.415, 0.495
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.455, -0.498, -0.415, -0.495
   ``XMPULL``, VDS, 0.000, 0.000, 0.000, 0.000
   , VGS, 0.791, 0.742, 0.849, 0.860
   , VGB, 0.791, 0.742, 0.849, 0.860
   , VDB, 0.000, 0.000, 0.000, 0.000
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, 0.791, 0.742, 0.849, 0.860
   ``XMINVN``, VDS, 0.791, 0.742, 0.849, 0.860
   , VGS, 0.000, 0.000, 0.000, 0.000
   , VGB, 0.000, 0.000, 0.000, 0.000
   , VDB, 0.791, 0.742, 0.849, 0.860
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.791, -0.742, -0.849, -0.860
   ``XMINVP``, VDS, 0.000, 0.000, 0.000, 0.000
   , VGS, -0.791, -0.742, -0.849, -0.860
   , VGB, -0.791, -0.742, -0.849, -0.860
   , VDB, 0.000, 0.000, 0.000, 0.000
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.791, -0.742, -0.849, -0.860
   ``XMP0``, VDS, -0.569, -0.603, -0.527, -0.623
   , VGS, -0.569, -0.603, -0.527, -0.623
   , VGB, -0.569, -0.603, -0.527, -0.623
   , VDB, -0.569, -0.603, -0.527, -0.623
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, 0.000, 0.000, 0.000, 0.000
   ``XMP1``, VDS, **-0.862**, -0.828, **-0.878**, -0.598
   , VGS, -0.569, -0.603, -0.527, -0.623
   , VGB, -0.569, -0.603, -0.527, -0.623
   , VDB, **-0.862**, -0.828, **-0.878**, -0.598
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, 0.292, 0.225, 0.351, -0.025
   ``XMP2``, VDS, -0.605, -0.629, -0.573, -0.675
   , VGS, -0.605, -0.629, -0.573, -0.675
   , VGB, -0.605, -0.629, -0.573, -0.675
   , VDB, -0.605, -0.629, -0.573, -0.675
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, 0.000, 0.000, 0.000, 0.000
   ``XMP3``, VDS, -0.486, -0.432, -0.530, -0.208
   , VGS, -0.605, -0.629, -0.573, -0.675
   , VGB, -0.605, -0.629, -0.573, -0.675
   , VDB, -0.486, -0.432, -0.530, -0.208
   , VSB, 0.000, 0.000, 0.000, 0.000
   , VGD, -0.118, -0.197, -0.043, -0.467
