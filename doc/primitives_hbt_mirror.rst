HBT mirror
----------

Hand estimate of the ratio error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This estimate sets the limit of the `mirror_dc` rows and was written before the bench was run at any corner.

The base currents of Q2 and Q3 both come out of the `in` current, so a mirror of ratio M delivers M / (1 + (1 + M) / beta) times its input, an error of about -(1 + M) / beta. An op of one npn13G2 unit of Nx = 2 at 0.75 mA, with its collector on its base, gives beta as follows on the kit's HBT models.

.. list-table:: Base-current error from beta
   :header-rows: 1

   * - Corner
     - beta
     - Ratio 1, -2 / beta
     - Ratio 2, -3 / beta
   * - tt, 27 C
     - 755
     - -0.26 %
     - -0.40 %
   * - slow, wcs at 85 C
     - 298
     - -0.67 %
     - -1.01 %
   * - fast, bcs at -40 C
     - 2640
     - -0.08 %
     - -0.11 %
   * - cold, wcs at -40 C
     - 804
     - -0.25 %
     - -0.37 %

The kit's model heats each device on its own thermal resistance, 6.1 K/mW for a unit of Nx = 2. Q2's collector sits one base-emitter drop above its emitter, about 0.83 V, while `out` holds Q3's collector about 0.95 V above its emitter. Each Q3 unit therefore dissipates about 0.09 mW more than a Q2 unit and runs about 0.55 K hotter, which lowers its base-emitter voltage by about 0.8 mV. Each unit's loop resistance is its 35 ohm of re, the model's 14 ohm of emitter resistance and 60 ohm of rppd, which carry 82 mV at 0.75 mA, so Q3 runs about 1 % high. The Early effect adds 0.12 V over the model's 189 V, cut to about 0.02 % by the degeneration.

The sum lies between +0.8 % at tt and 0 % for ratio 2 at the slow corner. The rows allow plus or minus 3 %, which is what a designer of the input stage would ask at every corner, and they leave about 2 % for the wiring and for what the estimate misses.
