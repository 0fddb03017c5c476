rx_core logic and registers
===========================

rx_core turns the thermometer outputs of the two flash sub-ADCs into equalised
decisions on a 16-bit word at 500 MHz. It captures both sub-ADCs on the 4 GHz
``clk_adc``, counts the ones of each thermometer, gathers eight samples from each
sub-ADC into a word, and equalises every sample with the weight bank of the
sub-ADC that took it. A PRBS7 checker watches the decisions, and a register file
holds the trims, weights, interpolator code and control bits.

Capture and word format
-----------------------

Sub-ADC A evaluates while ``clk_adc`` is high and is captured on the falling
edge. Sub-ADC B evaluates while ``clk_adc`` is low and is captured on the next
rising edge, so each pair holds an A sample followed by the B sample taken half a
cycle later. The code of a sample is the number of ones among its 15 comparator
outputs (0 to 15), which tolerates bubbles in the thermometer.

``clk_word`` is ``clk_adc`` divided by 8 inside rx_core. A word holds 16
consecutive samples, the oldest in bit 0. Even bits come from sub-ADC A and odd
bits from sub-ADC B.

``data_valid`` is asserted at the seventh rising edge of ``clk_word`` after
``rst_n`` is released, when every stage holds samples taken after reset. The
checker and the co-simulation log ignore words without it.

Timing exceptions
~~~~~~~~~~~~~~~~~

The A capture register feeds a register on the rising edge, a half-cycle path of
125 ps. The demux loads its word register on the ``clk_adc`` edge on which the
divider wraps, and ``clk_word`` rises four ``clk_adc`` cycles later, so the
crossing into ``clk_word`` has 1 ns of setup and of hold.

Equaliser
---------

The equaliser works in integers. With the code ``code[k]`` of sample k:

.. code-block:: text

   x[k] = 2*code[k] - 15
   f[k] = 64*x[k] + wpre*x[k+1] + w1*x[k-1] + w2*x[k-2] + w3*x[k-3]
   y[k] = f[k] - 4*dfe*s[k-1] - 4*dc
   b[k] = (y[k] >= 0)

``x`` takes the odd values -15 to 15 in units of 10 mV at the ADC input. The main
tap is fixed at 64, and ``wpre`` and ``w1`` to ``w3`` are signed 7-bit weights in
1/64 of it. ``dfe`` and ``dc`` are signed 8-bit. ``s[k-1]`` is +1 when the
previous decision is 1 and -1 otherwise. ``y`` is in 1/64 of 10 mV, so y*10/64
gives millivolts at the ADC input.

Sample k uses ``wpre``, ``w1`` to ``w3``, ``dfe`` and ``dc`` of the bank of the
sub-ADC that took it (bank A for even k, bank B for odd k). The pre-cursor of the
last sample of a word is the first sample of the next word, so the FFE runs one
word behind the capture. The DFE forms both outcomes of each sample and resolves
the 16 decisions of a word in one chain of multiplexers, starting from the last
decision of the word before.

Register port
-------------

Registers are written on the rising edge of ``clk_word`` while ``reg_we`` is
high. ``reg_rdata`` is registered and returns the register at ``reg_addr`` one
``clk_word`` cycle later. Bits outside a field read as 0 and are dropped on
write. Addresses not listed read as 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 10 54

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - control
     - 4:0
     - 0x0e
     - control bits, below
   * - 0x01
     - pi_code
     - 6:0
     - 0
     - interpolator code
   * - 0x02
     - status
     - 3:0
     - 0
     - read only, below
   * - 0x03
     - check_errors
     - 15:0
     - 0
     - read only, PRBS7 error count
   * - 0x10 + i
     - trim_a[i]
     - 5:0
     - 32
     - trim of comparator i of sub-ADC A (i = 0 to 14)
   * - 0x20 + i
     - trim_b[i]
     - 5:0
     - 32
     - trim of comparator i of sub-ADC B
   * - 0x30, 0x38
     - wpre
     - 6:0
     - 0
     - pre-cursor weight of bank A, bank B
   * - 0x31, 0x39
     - w1
     - 6:0
     - 0
     - first post-cursor weight
   * - 0x32, 0x3a
     - w2
     - 6:0
     - 0
     - second post-cursor weight
   * - 0x33, 0x3b
     - w3
     - 6:0
     - 0
     - third post-cursor weight
   * - 0x34, 0x3c
     - dfe
     - 7:0
     - 0
     - DFE tap
   * - 0x35, 0x3d
     - dc
     - 7:0
     - 0
     - DC term

Weights, ``dfe`` and ``dc`` are two's complement in their field (0x7f is -1 for a
weight, 0xff is -1 for ``dfe`` and ``dc``). Trim code 32 is close to zero
correction, and a higher code lowers the comparator's threshold. Trim i drives
``trim_a[6i+5:6i]`` (or ``trim_b``).

The sub-ADC clocks are gated from reset until clk_en_a and clk_en_b are set. Both
track-and-holds then track and every comparator rests in reset, which gives the front end a
single, well-defined operating point at power-up.

.. list-table:: Control (0x00)
   :header-rows: 1
   :widths: 10 20 10 60

   * - Bit
     - Name
     - Reset
     - Function
   * - 0
     - cal_en
     - 0
     - drives ``cal_en`` (T/H and ladder calibration mode)
   * - 1
     - clk_en_a
     - 0
     - drives ``clk_en_a``
   * - 2
     - clk_en_b
     - 0
     - drives ``clk_en_b``
   * - 3
     - check_enable
     - 1
     - runs the PRBS7 checker (while 0 the count holds and lock is released)
   * - 4
     - check_clear
     - 0
     - holds the error count at 0 and the checker out of lock while set

.. list-table:: Status (0x02)
   :header-rows: 1
   :widths: 10 20 70

   * - Bit
     - Name
     - Function
   * - 0
     - link_up
     - the PRBS7 checker is locked
   * - 1
     - trim_fail
     - 0 in this release
   * - 2
     - timeout
     - 0 in this release
   * - 3
     - idle
     - the ``idle`` input after a two-stage synchroniser

The interpolator code drives ``pi_quad = pi_code[6:5]`` and ``pi_therm[j] = 1``
for ``j < pi_code[4:0]``, both through an output register on ``clk_word``. The
trims, ``cal_en``, ``clk_en_a`` and ``clk_en_b`` come straight from the register
flip-flops. In this release the trims, weights and interpolator code are taken
from the registers alone, and ``idle`` is only synchronised and reported.

PRBS7 checker
-------------

The checker is self-synchronising for x^7 + x^6 + 1. It predicts each bit as the
XOR of the bits six and seven places before it, taken from the received data, so
it needs no seed. A single wrong bit is counted three times (once as itself and
once in each of the two predictions that use it).

A receiver stuck at zero satisfies that recurrence and would count no errors. A
run of seven zeros never occurs in PRBS7, so every bit that ends such a run is
counted as an error as well, and the checker cannot lock on an all-zero input. A
receiver stuck at one fails the recurrence on every bit.

After reset, enable or clear, the first valid word only fills the checker's
history. Each later valid word adds its errors to ``check_errors``, which
saturates at 65535. ``link_up`` is asserted after eight consecutive error-free
words and is released by the first word with an error.

Co-simulation preload
---------------------

In the transistor lane no register traffic runs. At the rising edge of ``rst_n``
the co-simulation wrapper reads ``codes.txt`` from the simulator's working folder
and writes each line into the register file by hierarchical reference. A line is
``addr value`` in hex (for example ``35 00f5``). A missing file, an unparsed line
or an address that is not writable ends the Verilog side with ``$fatal``. Note
that ngspice then runs on to its end and exits with status 0, so a lane script
must look for ``FATAL:`` in the log (``geoflash.cosim.check_log``).
``geoflash.regmap.encode`` produces these lines from trims, banks, interpolator
code and control bits, with the checker enabled.

The wrapper logs every valid word to ``words.txt`` as one line:

.. code-block:: text

   W <time_ps> <data hex> <y0> .. <y15> <code0> .. <code15> <checker errors>

``y`` and ``code`` are those of the word's own samples, sample 0 first. The error
count is the checker's at the same ``clk_word`` edge, one word behind ``data``.
