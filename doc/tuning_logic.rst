Tuning controller
=================

The f0 tuning controller (rtl/f0_tune.sv) is the digital half of a master-slave tuning loop. It counts the
edges of the master oscillator after its own divide-by-8 over a window of reference clock cycles, sets the
master's 5-bit f0 code by successive approximation, and copies the finished code to the filter. A higher
code raises f0 in the master as in the filter. The analog master oscillator is not built yet.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - port
     - direction
     - description
   * - clk
     - input
     - reference clock
   * - rst_n
     - input
     - asynchronous reset, active low, released through two flip-flops in each clock domain
   * - osc
     - input
     - master oscillator after its divide-by-8 (54.25 MHz at 434 MHz)
   * - start
     - input
     - a rising edge starts a search while the controller is idle
   * - target_count[15:0]
     - input
     - osc edges expected in one window at the wanted f0
   * - window_cycles[15:0]
     - input
     - window length in clk cycles
   * - settle_cycles[7:0]
     - input
     - wait after each code change, in clk cycles (the controller waits one more)
   * - master_code[4:0]
     - output
     - code applied to the master during the search
   * - filter_code[4:0]
     - output
     - finished code for the filter, 0 after reset
   * - busy
     - output
     - high from start until done
   * - done
     - output
     - high once a search has finished, low again at the next start
   * - range_error
     - output
     - the wanted f0 lies below code 0 or above code 31, and the code is saturated there
   * - last_count[15:0]
     - output
     - osc edges counted in the last window

Operation
---------

The target count is the wanted f0 divided by 8, times the window length in seconds. With the 20 MHz
reference of the testbench and a window of 800 cycles, 434 MHz gives 2170 counts and one count is worth
200 kHz of f0.

Every measurement waits settle_cycles + 1 clocks after the code change, counts osc edges while the gate is
high for window_cycles clocks, and waits 9 more clocks before it reads the count, because the count crosses
from the oscillator domain as a static word. The search starts at code 16 and clears each trial bit whose
count lies above the target, which gives the highest code whose count does not exceed the target (the floor
code). The floor code and its upper neighbour are then measured again and the one nearer the target is kept,
the floor code on a tie. The code is copied to filter_code on the clock where done rises, and at no other
time.

A floor of 0 whose count lies above the target, and a floor of 31 whose count lies below it, raise
range_error. A search takes 7 windows, and 6 when the floor is out of range (6105 clocks, 305 us, with the
testbench settings).

The filter code resets to 0, the lowest core current, because codes far above the trimmed one can oscillate
at the highest Q (design review, R2).

Testbench
---------

rtl/tb/tb_f0_tune.sv wraps the controller with a behavioural master that runs at f0(code)/8, where f0 comes
from the model's table (tests/cases/f0_model_table.csv, columns corner, code and f0_hz). ``python3 -m
lorgyrotank.logic`` turns each corner of the table into a memory file, compiles the testbench with Icarus
Verilog (-g2012) and runs it once per corner. At each corner it runs these searches, each started after the
previous one is done:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - search
     - target
   * - wanted
     - 434 MHz, the first start after reset
   * - below span
     - 2 % below f0 of code 0, which must end at code 0 with range_error
   * - above span
     - 2 % above f0 of code 31, which must end at code 31 with range_error
   * - wanted again
     - 434 MHz, with range_error cleared
   * - sweep 0 to 11
     - twelve targets spread over the span of the corner
   * - slow master
     - 434 MHz with a master whose f0 follows the code 2 us late, inside the 3.05 us wait

Each search must end within 10000 clocks, with master_code equal to filter_code and busy low. The code found
must be the one whose f0 is nearest the f0 that the target count stands for, or a code whose distance exceeds
the nearest one's by at most two counts, because each of the two counts compared can be off by one edge.
range_error must be high when that f0 lies more than one count outside the span, and low when it lies more
than one count inside. filter_code is sampled on every clock and may change only on the clock where done
rises. After reset the filter must hold code 0 with busy and done low.

rtl/tb/tb_f0_tune_reset.sv holds rst_n low for 10 clocks with both clocks running and every input driven, and
counts the output bits that are X or Z at the end of reset, one clock after the release and five clocks
later. The command prints ``failures`` (the sum over corners), ``checks`` and ``unknown_after_reset``. It exits
non-zero, and prints no figure for the part concerned, when the table cannot be read, a compile or a run
fails, or a result line is missing or not understood.

The planted fault ``sar_compare_flipped`` clears the trial bit when the count is below the target. The
bench then counts 76 failures over the four corners.

Results
-------

Printed by ``make logic`` on a fresh clone of commit 2a669e9. ``signoff sim signoff/lorgyrotank.toml logic``
runs the same bench, and the sign-off run of ``.ci/run`` on that commit printed the same figures. These are logic
simulation figures around model f0 values, not circuit figures.

The table that the testbench reads holds, for each corner at its own trimmed q code, the model's natural
frequency of the loaded tank at each of the 32 f0 codes. It was generated by ``python3 -m lorgyrotank.model
table``, the generator of ``make f0-table``, over the model bench's run at each corner of the working tree that
became commit 2a669e9, with the DAC base of 27 units; the model benches of that commit's sign-off run write the
same table to the byte. The model measures its parameters at every fourth f0 code, at the trimmed code and at its
neighbours, and interpolates between them, so the steps fall from 2.5 to 2.8 % at code 0 to 0.9 to 1.0 % at code
31, with changes of up to 0.2 % between neighbouring steps. The code nearest 434 MHz in the table is the chain's
trimmed code at ss_cold, ss_hot and ff_cold (29, 22 and 5) and one below it at tt (13 against 14), where the
table's natural frequency of code 14, 438.5 MHz, lies further from 434 MHz than the chain's peak of 435.9 MHz.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - code at 434 MHz
     - checks
     - failures
     - unknown output bits after reset
   * - tt
     - 13
     - 86
     - 0
     -
   * - ss_cold
     - 29
     - 86
     - 0
     -
   * - ss_hot
     - 22
     - 86
     - 0
     -
   * - ff_cold
     - 5
     - 86
     - 0
     -
   * - reset test
     -
     -
     -
     - 0
