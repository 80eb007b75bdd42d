Crossings
=========

The five locked corners pair slow devices with low supply and fast devices with high supply. Before
the corners count as closed, the shortest bench of each block is run once more at the crossings that
the specification's ranges allow and those corners leave out. ``make crossings`` runs them outside CI,
from ``crossings/crossings.toml`` and ``crossings/core.toml``, which include the project's two
configurations and add the corners below. The locked corners stay as they are.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 3.63 V
     - -20 C
     - wcs
   * - ff_hot_low
     - ff
     - 2.97 V
     - 85 C
     - bcs
   * - sf_hot_low, fs_hot_low
     - sf, fs
     - 2.97 V
     - 85 C
     - typical
   * - sf_cold_high, fs_cold_high
     - sf, fs
     - 3.63 V
     - -20 C
     - typical
   * - ss_hot_bcs
     - ss
     - 2.97 V
     - 85 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.63 V
     - -20 C
     - wcs

The whole macro runs the cycle, loop, wake, supply and trim benches, which between them exercise every
block: the duty cycle, stability in class AB and class A at codes 0 and 15, start-up from power-down,
the power-down order and current, and the trim range. The drawn core runs its two block benches alone.
The output stage and the DAC are extracted from their layout (capacitance only) in both runs, and the
other blocks are schematics with estimated wire loads. Mismatch is left out.

Results
-------

Every row is met at every crossing in run C, the ``make crossings`` run on the circuits of this
revision, so no block needed mending and no crossing became a row of its own. The figures with the least margin are these:

- The class-A phase margin is 66.0 degrees at ss_hot_bcs and code 0, where slow devices meet the
  smallest Cm and Rz, against 66.6 degrees at ff_hot among the locked corners.
- The class-AB phase margin is 81.6 degrees at ss_hot_bcs and code 0.
- The lowest node at the wake entry is vbq at -0.043 V (ff_cold_wcs), and the QFG node reaches
  -0.044 V at power-down entry (ff_hot_low).
- The untrimmed current at code 8 spans 61.2 to 66.3 uA, and the trim lands between 58.3 and 61.7 uA.
- The wake takes at most 0.56 us (sf_hot_low).

The tables below are written by ``crossings/report.py`` from that run and hold every figure it printed.

.. include:: crossings_figures.rst
