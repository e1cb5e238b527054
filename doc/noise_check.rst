Static noise check
==================

This page is written by `doc/noise_report.py` from the `noise_check` bench's
records of one `signoff` run. Do not edit it by hand; run the script again.

The `noise_check` bench accepts the random noise sources that `wesmi.noise`
puts into the mixer. It holds the LO at two static states, runs `.noise` on
the plain netlist and a transient on the injected one, and compares the IF
output noise over 20 MHz to 1 GHz. The first state holds the quad bases apart
by the running 0 dBm LO's peak difference, measured at each corner, with a DC
current between them. The second holds them together, so that all four quad
devices conduct. The bench then compares each generator that gives 5 % or
more of the output noise on its own, through an `.ac` transfer from its
injected source, against the same generator in `.noise`.

Parallel halves of one device, such as XQ5A and XQ5B, form one generator in
that comparison, and the tables name each pair by its first half.

Results
-------

The figures come from signoff run signoff/mixer.toml, 22 December 2026. Each state pools two runs of 0.5 us with distinct fixed seeds, a T B of 980 and a spread of 0.14 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO peak between the bases
     - error_db
     - error_balanced_db
     - generator_error_db
     - CPU time
   * - tt
     - 0.3592 V
     - +0.127 dB
     - +0.112 dB
     - +0.0013 dB (XQ5A.ic (balanced))
     - 106 s
   * - slow
     - 0.3787 V
     - +0.109 dB
     - +0.124 dB
     - +0.0013 dB (XQ8A.ic (balanced))
     - 118 s
   * - fast
     - 0.3371 V
     - +0.141 dB
     - +0.102 dB
     - +0.0014 dB (XQ5A.ic (balanced))
     - 109 s
   * - cold
     - 0.3847 V
     - +0.151 dB
     - +0.085 dB
     - +0.0018 dB (XQ7A.ic (balanced))
     - 104 s

The limit of each of the three rows is -0.5 to +0.5 dB.

Share of rbp
------------

ngspice 45 puts the thermal noise of the parasitic base resistance rbp across the emitter resistance, and the injector follows it so that the check compares like with like. The table gives that generator's share of the output noise over the band, which is a known pessimism of the reference. Generators without a source are the rest of the .noise generators, such as MOS gate noise and flicker noise.

.. list-table::
   :header-rows: 1

   * - Corner
     - rbp at the peak
     - rbp at zero LO
     - Without a source, peak
     - Without a source, zero LO
   * - tt
     - 9.2 %
     - 14.0 %
     - 0.074 %
     - 0.008 %
   * - slow
     - 10.7 %
     - 15.6 %
     - 0.077 %
     - 0.008 %
   * - fast
     - 7.3 %
     - 12.1 %
     - 0.074 %
     - 0.007 %
   * - cold
     - 15.8 %
     - 25.3 %
     - 0.084 %
     - 0.007 %

Generators by kind
------------------

LO at its peak:

.. list-table::
   :header-rows: 1

   * - Kind
     - tt
     - slow
     - fast
     - cold
   * - MOS channel
     - 0.9 %
     - 0.8 %
     - 0.9 %
     - 0.9 %
   * - base shot
     - 0.5 %
     - 1.0 %
     - 0.2 %
     - 0.5 %
   * - collector shot
     - 11.7 %
     - 12.3 %
     - 10.6 %
     - 7.8 %
   * - rbx thermal
     - 6.8 %
     - 7.5 %
     - 5.8 %
     - 5.3 %
   * - rbi thermal
     - 15.8 %
     - 15.1 %
     - 16.7 %
     - 15.3 %
   * - rbp thermal across re
     - 9.2 %
     - 10.7 %
     - 7.3 %
     - 15.8 %
   * - re thermal
     - 7.1 %
     - 7.0 %
     - 7.0 %
     - 8.7 %
   * - resistor thermal
     - 48.0 %
     - 45.4 %
     - 51.6 %
     - 45.5 %

Zero differential LO:

.. list-table::
   :header-rows: 1

   * - Kind
     - tt
     - slow
     - fast
     - cold
   * - MOS channel
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - base shot
     - 0.0 %
     - 0.1 %
     - 0.0 %
     - 0.0 %
   * - collector shot
     - 31.4 %
     - 31.5 %
     - 31.0 %
     - 21.6 %
   * - rbx thermal
     - 10.3 %
     - 10.8 %
     - 9.5 %
     - 8.3 %
   * - rbi thermal
     - 25.9 %
     - 23.4 %
     - 29.6 %
     - 26.0 %
   * - rbp thermal across re
     - 14.0 %
     - 15.6 %
     - 12.1 %
     - 25.3 %
   * - re thermal
     - 10.8 %
     - 10.2 %
     - 11.5 %
     - 13.9 %
   * - resistor thermal
     - 7.5 %
     - 8.5 %
     - 6.3 %
     - 4.8 %

Largest generators
------------------

Each table gives the twenty generators with the largest share at one corner and state, the injected source's contribution against .noise, and the error. Only those with 5 % or more count toward generator_error_db.

tt, LO at its peak:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
     - .noise (uV^2)
     - Injected (uV^2)
     - Error
   * - Rrf.thermal
     - 8.87 %
     - 3358
     - 3358
     - +0.0000 dB
   * - XR3A.thermal
     - 6.99 %
     - 2647
     - 2647
     - -0.0000 dB
   * - XR3B.thermal
     - 6.99 %
     - 2647
     - 2647
     - -0.0000 dB
   * - XQ3A.rbi
     - 4.63 %
     - 1751
     - 1751
     - -0.0009 dB
   * - XQ3B.rbi
     - 4.63 %
     - 1751
     - 1751
     - -0.0009 dB
   * - XR2A.thermal
     - 4.28 %
     - 1620
     - 1620
     - -0.0000 dB
   * - XR2B.thermal
     - 4.28 %
     - 1620
     - 1620
     - -0.0000 dB
   * - XRLNB.thermal
     - 3.80 %
     - 1438
     - 1438
     - -0.0000 dB
   * - XRLNA.thermal
     - 3.80 %
     - 1438
     - 1438
     - -0.0000 dB
   * - XRLPB.thermal
     - 3.80 %
     - 1438
     - 1438
     - -0.0000 dB
   * - XRLPA.thermal
     - 3.80 %
     - 1438
     - 1437
     - -0.0000 dB
   * - XQ3B.ic
     - 3.42 %
     - 1294
     - 1295
     - +0.0039 dB
   * - XQ3A.ic
     - 3.42 %
     - 1294
     - 1295
     - +0.0039 dB
   * - XQ2A.rbi
     - 2.83 %
     - 1071
     - 1071
     - +0.0000 dB
   * - XQ2B.rbi
     - 2.83 %
     - 1071
     - 1071
     - +0.0000 dB
   * - XQ3A.rbp
     - 2.67 %
     - 1011
     - 1011
     - -0.0021 dB
   * - XQ3B.rbp
     - 2.67 %
     - 1011
     - 1011
     - -0.0021 dB
   * - XQ3A.re
     - 2.07 %
     - 784.3
     - 783.9
     - -0.0021 dB
   * - XQ3B.re
     - 2.07 %
     - 784.3
     - 783.9
     - -0.0021 dB
   * - XQ2B.ic
     - 2.07 %
     - 783.1
     - 783.9
     - +0.0043 dB

tt, zero differential LO:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
     - .noise (uV^2)
     - Injected (uV^2)
     - Error
   * - XQ6A.ic
     - 7.86 %
     - 5996
     - 5998
     - +0.0013 dB
   * - XQ5A.ic
     - 7.86 %
     - 5996
     - 5998
     - +0.0013 dB
   * - XQ7A.ic
     - 7.85 %
     - 5985
     - 5986
     - +0.0012 dB
   * - XQ8A.ic
     - 7.85 %
     - 5985
     - 5986
     - +0.0012 dB
   * - XQ6A.rbi
     - 6.49 %
     - 4952
     - 4952
     - -0.0000 dB
   * - XQ5A.rbi
     - 6.49 %
     - 4952
     - 4952
     - -0.0000 dB
   * - XQ7A.rbi
     - 6.47 %
     - 4932
     - 4932
     - +0.0000 dB
   * - XQ8A.rbi
     - 6.47 %
     - 4932
     - 4932
     - +0.0000 dB
   * - XQ5A.rbp
     - 3.51 %
     - 2675
     - 2675
     - -0.0010 dB
   * - XQ6A.rbp
     - 3.51 %
     - 2675
     - 2675
     - -0.0010 dB
   * - XQ8A.rbp
     - 3.49 %
     - 2664
     - 2664
     - -0.0010 dB
   * - XQ7A.rbp
     - 3.49 %
     - 2664
     - 2664
     - -0.0010 dB
   * - XQ5A.re
     - 2.71 %
     - 2070
     - 2070
     - -0.0010 dB
   * - XQ6A.re
     - 2.71 %
     - 2070
     - 2070
     - -0.0010 dB
   * - XQ8A.re
     - 2.70 %
     - 2062
     - 2061
     - -0.0010 dB
   * - XQ7A.re
     - 2.70 %
     - 2062
     - 2061
     - -0.0010 dB
   * - XQ6A.rb
     - 2.57 %
     - 1963
     - 1963
     - +0.0000 dB
   * - XQ5A.rb
     - 2.57 %
     - 1963
     - 1963
     - +0.0000 dB
   * - XQ7A.rb
     - 2.56 %
     - 1955
     - 1955
     - +0.0000 dB
   * - XQ8A.rb
     - 2.56 %
     - 1955
     - 1955
     - +0.0000 dB

slow, LO at its peak:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
     - .noise (uV^2)
     - Injected (uV^2)
     - Error
   * - Rrf.thermal
     - 7.97 %
     - 3627
     - 3627
     - -0.0000 dB
   * - XR3B.thermal
     - 6.35 %
     - 2891
     - 2891
     - -0.0000 dB
   * - XR3A.thermal
     - 6.35 %
     - 2891
     - 2891
     - -0.0000 dB
   * - XQ3B.rbi
     - 4.47 %
     - 2035
     - 2035
     - -0.0011 dB
   * - XQ3A.rbi
     - 4.47 %
     - 2035
     - 2035
     - -0.0011 dB
   * - XRLNB.thermal
     - 4.00 %
     - 1822
     - 1822
     - -0.0000 dB
   * - XRLNA.thermal
     - 4.00 %
     - 1822
     - 1822
     - -0.0000 dB
   * - XRLPB.thermal
     - 4.00 %
     - 1822
     - 1822
     - -0.0000 dB
   * - XRLPA.thermal
     - 4.00 %
     - 1822
     - 1822
     - -0.0000 dB
   * - XQ3A.ic
     - 3.69 %
     - 1678
     - 1680
     - +0.0042 dB
   * - XQ3B.ic
     - 3.69 %
     - 1678
     - 1680
     - +0.0042 dB
   * - XR2A.thermal
     - 3.59 %
     - 1634
     - 1634
     - -0.0000 dB
   * - XR2B.thermal
     - 3.59 %
     - 1634
     - 1634
     - -0.0000 dB
   * - XQ3B.rbp
     - 3.18 %
     - 1447
     - 1446
     - -0.0021 dB
   * - XQ3A.rbp
     - 3.18 %
     - 1447
     - 1446
     - -0.0021 dB
   * - XQ2A.rbi
     - 2.53 %
     - 1151
     - 1151
     - -0.0000 dB
   * - XQ2B.rbi
     - 2.53 %
     - 1151
     - 1151
     - -0.0000 dB
   * - XQ3B.rb
     - 2.21 %
     - 1006
     - 1006
     - -0.0005 dB
   * - XQ3A.rb
     - 2.21 %
     - 1006
     - 1006
     - -0.0005 dB
   * - XQ3B.re
     - 2.09 %
     - 950.7
     - 950.3
     - -0.0021 dB

slow, zero differential LO:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
     - .noise (uV^2)
     - Injected (uV^2)
     - Error
   * - XQ6A.ic
     - 7.88 %
     - 6780
     - 6782
     - +0.0012 dB
   * - XQ5A.ic
     - 7.88 %
     - 6780
     - 6782
     - +0.0012 dB
   * - XQ7A.ic
     - 7.85 %
     - 6747
     - 6749
     - +0.0013 dB
   * - XQ8A.ic
     - 7.85 %
     - 6747
     - 6749
     - +0.0013 dB
   * - XQ6A.rbi
     - 5.89 %
     - 5064
     - 5064
     - +0.0000 dB
   * - XQ5A.rbi
     - 5.89 %
     - 5064
     - 5064
     - +0.0000 dB
   * - XQ7A.rbi
     - 5.83 %
     - 5014
     - 5014
     - +0.0000 dB
   * - XQ8A.rbi
     - 5.83 %
     - 5014
     - 5014
     - +0.0000 dB
   * - XQ5A.rbp
     - 3.92 %
     - 3369
     - 3369
     - -0.0010 dB
   * - XQ6A.rbp
     - 3.92 %
     - 3369
     - 3369
     - -0.0010 dB
   * - XQ8A.rbp
     - 3.88 %
     - 3334
     - 3334
     - -0.0010 dB
   * - XQ7A.rbp
     - 3.88 %
     - 3334
     - 3334
     - -0.0010 dB
   * - XQ6A.rb
     - 2.71 %
     - 2327
     - 2327
     - +0.0000 dB
   * - XQ5A.rb
     - 2.71 %
     - 2327
     - 2327
     - +0.0000 dB
   * - XQ7A.rb
     - 2.68 %
     - 2302
     - 2302
     - +0.0000 dB
   * - XQ8A.rb
     - 2.68 %
     - 2302
     - 2302
     - +0.0000 dB
   * - XQ5A.re
     - 2.57 %
     - 2210
     - 2209
     - -0.0010 dB
   * - XQ6A.re
     - 2.57 %
     - 2210
     - 2209
     - -0.0010 dB
   * - XQ8A.re
     - 2.54 %
     - 2187
     - 2186
     - -0.0010 dB
   * - XQ7A.re
     - 2.54 %
     - 2187
     - 2186
     - -0.0010 dB

fast, LO at its peak:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
     - .noise (uV^2)
     - Injected (uV^2)
     - Error
   * - Rrf.thermal
     - 10.24 %
     - 3047
     - 3047
     - +0.0000 dB
   * - XR3B.thermal
     - 7.80 %
     - 2320
     - 2320
     - -0.0000 dB
   * - XR3A.thermal
     - 7.80 %
     - 2320
     - 2320
     - -0.0000 dB
   * - XR2B.thermal
     - 5.18 %
     - 1541
     - 1541
     - -0.0000 dB
   * - XR2A.thermal
     - 5.18 %
     - 1541
     - 1541
     - -0.0000 dB
   * - XQ3B.rbi
     - 4.77 %
     - 1419
     - 1419
     - -0.0007 dB
   * - XQ3A.rbi
     - 4.77 %
     - 1419
     - 1419
     - -0.0007 dB
   * - XRLNB.thermal
     - 3.52 %
     - 1047
     - 1047
     - -0.0000 dB
   * - XRLNA.thermal
     - 3.52 %
     - 1047
     - 1047
     - -0.0000 dB
   * - XRLPB.thermal
     - 3.52 %
     - 1047
     - 1047
     - -0.0000 dB
   * - XRLPA.thermal
     - 3.52 %
     - 1047
     - 1047
     - -0.0000 dB
   * - XQ2B.rbi
     - 3.17 %
     - 943.1
     - 943.1
     - +0.0000 dB
   * - XQ2A.rbi
     - 3.17 %
     - 943.1
     - 943.1
     - +0.0000 dB
   * - XQ3A.ic
     - 3.03 %
     - 901.9
     - 902.7
     - +0.0039 dB
   * - XQ3B.ic
     - 3.03 %
     - 901.9
     - 902.7
     - +0.0039 dB
   * - XQ3B.rbp
     - 2.08 %
     - 617.5
     - 617.2
     - -0.0020 dB
   * - XQ3A.rbp
     - 2.08 %
     - 617.5
     - 617.2
     - -0.0020 dB
   * - XQ2A.ic
     - 2.01 %
     - 598.4
     - 599
     - +0.0045 dB
   * - XQ2B.ic
     - 2.01 %
     - 598.4
     - 599
     - +0.0045 dB
   * - XQ3B.re
     - 1.99 %
     - 591.2
     - 591
     - -0.0020 dB

fast, zero differential LO:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
     - .noise (uV^2)
     - Injected (uV^2)
     - Error
   * - XQ6A.ic
     - 7.75 %
     - 5165
     - 5166
     - +0.0014 dB
   * - XQ5A.ic
     - 7.75 %
     - 5165
     - 5166
     - +0.0014 dB
   * - XQ7A.ic
     - 7.74 %
     - 5162
     - 5164
     - +0.0013 dB
   * - XQ8A.ic
     - 7.74 %
     - 5162
     - 5164
     - +0.0013 dB
   * - XQ6A.rbi
     - 7.41 %
     - 4942
     - 4942
     - -0.0000 dB
   * - XQ5A.rbi
     - 7.41 %
     - 4942
     - 4942
     - -0.0000 dB
   * - XQ7A.rbi
     - 7.40 %
     - 4937
     - 4937
     - -0.0000 dB
   * - XQ8A.rbi
     - 7.40 %
     - 4937
     - 4937
     - -0.0000 dB
   * - XQ5A.rbp
     - 3.02 %
     - 2014
     - 2013
     - -0.0010 dB
   * - XQ6A.rbp
     - 3.02 %
     - 2014
     - 2013
     - -0.0010 dB
   * - XQ8A.rbp
     - 3.02 %
     - 2012
     - 2011
     - -0.0010 dB
   * - XQ7A.rbp
     - 3.02 %
     - 2012
     - 2011
     - -0.0010 dB
   * - XQ5A.re
     - 2.88 %
     - 1923
     - 1922
     - -0.0010 dB
   * - XQ6A.re
     - 2.88 %
     - 1923
     - 1922
     - -0.0010 dB
   * - XQ8A.re
     - 2.88 %
     - 1921
     - 1920
     - -0.0010 dB
   * - XQ7A.re
     - 2.88 %
     - 1921
     - 1920
     - -0.0010 dB
   * - XQ6A.rb
     - 2.37 %
     - 1582
     - 1582
     - -0.0000 dB
   * - XQ5A.rb
     - 2.37 %
     - 1582
     - 1582
     - -0.0000 dB
   * - XQ7A.rb
     - 2.37 %
     - 1580
     - 1580
     - -0.0000 dB
   * - XQ8A.rb
     - 2.37 %
     - 1580
     - 1580
     - -0.0000 dB

cold, LO at its peak:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
     - .noise (uV^2)
     - Injected (uV^2)
     - Error
   * - Rrf.thermal
     - 10.43 %
     - 3977
     - 3977
     - -0.0000 dB
   * - XR3A.thermal
     - 6.63 %
     - 2529
     - 2529
     - -0.0000 dB
   * - XR3B.thermal
     - 6.63 %
     - 2529
     - 2529
     - -0.0000 dB
   * - XQ3A.rbp
     - 4.65 %
     - 1773
     - 1772
     - -0.0020 dB
   * - XQ3B.rbp
     - 4.65 %
     - 1773
     - 1772
     - -0.0020 dB
   * - XQ3B.rbi
     - 4.50 %
     - 1715
     - 1715
     - -0.0009 dB
   * - XQ3A.rbi
     - 4.50 %
     - 1715
     - 1715
     - -0.0009 dB
   * - XR2B.thermal
     - 3.97 %
     - 1513
     - 1513
     - -0.0000 dB
   * - XR2A.thermal
     - 3.97 %
     - 1513
     - 1513
     - -0.0000 dB
   * - XRLNB.thermal
     - 3.12 %
     - 1188
     - 1188
     - -0.0000 dB
   * - XRLNA.thermal
     - 3.12 %
     - 1188
     - 1188
     - -0.0000 dB
   * - XRLPB.thermal
     - 3.12 %
     - 1188
     - 1188
     - -0.0000 dB
   * - XRLPA.thermal
     - 3.12 %
     - 1188
     - 1188
     - -0.0000 dB
   * - XQ2B.rbp
     - 2.78 %
     - 1061
     - 1060
     - -0.0029 dB
   * - XQ2A.rbp
     - 2.78 %
     - 1061
     - 1060
     - -0.0029 dB
   * - XQ2B.rbi
     - 2.69 %
     - 1026
     - 1026
     - +0.0000 dB
   * - XQ2A.rbi
     - 2.69 %
     - 1026
     - 1026
     - +0.0000 dB
   * - XQ3B.re
     - 2.56 %
     - 975.9
     - 975.4
     - -0.0020 dB
   * - XQ3A.re
     - 2.56 %
     - 975.9
     - 975.4
     - -0.0020 dB
   * - XQ3A.ic
     - 2.31 %
     - 880.7
     - 881.8
     - +0.0054 dB

cold, zero differential LO:

.. list-table::
   :header-rows: 1

   * - Generator
     - Share
     - .noise (uV^2)
     - Injected (uV^2)
     - Error
   * - XQ5A.rbi
     - 6.51 %
     - 6458
     - 6458
     - +0.0000 dB
   * - XQ6A.rbi
     - 6.51 %
     - 6458
     - 6458
     - +0.0000 dB
   * - XQ8A.rbi
     - 6.49 %
     - 6437
     - 6437
     - +0.0000 dB
   * - XQ7A.rbi
     - 6.49 %
     - 6437
     - 6437
     - +0.0000 dB
   * - XQ6A.rbp
     - 6.34 %
     - 6291
     - 6290
     - -0.0010 dB
   * - XQ5A.rbp
     - 6.34 %
     - 6291
     - 6290
     - -0.0010 dB
   * - XQ7A.rbp
     - 6.32 %
     - 6270
     - 6268
     - -0.0010 dB
   * - XQ8A.rbp
     - 6.32 %
     - 6270
     - 6268
     - -0.0010 dB
   * - XQ5A.ic
     - 5.41 %
     - 5368
     - 5371
     - +0.0017 dB
   * - XQ6A.ic
     - 5.41 %
     - 5368
     - 5371
     - +0.0017 dB
   * - XQ8A.ic
     - 5.41 %
     - 5361
     - 5364
     - +0.0018 dB
   * - XQ7A.ic
     - 5.41 %
     - 5361
     - 5364
     - +0.0018 dB
   * - XQ6A.re
     - 3.48 %
     - 3448
     - 3447
     - -0.0010 dB
   * - XQ5A.re
     - 3.48 %
     - 3448
     - 3447
     - -0.0010 dB
   * - XQ7A.re
     - 3.46 %
     - 3436
     - 3435
     - -0.0010 dB
   * - XQ8A.re
     - 3.46 %
     - 3436
     - 3435
     - -0.0010 dB
   * - XQ5A.rb
     - 2.08 %
     - 2065
     - 2065
     - +0.0000 dB
   * - XQ6A.rb
     - 2.08 %
     - 2065
     - 2065
     - +0.0000 dB
   * - XQ8A.rb
     - 2.08 %
     - 2058
     - 2058
     - +0.0000 dB
   * - XQ7A.rb
     - 2.08 %
     - 2058
     - 2058
     - +0.0000 dB
