rx_core logic and registers
===========================

rx_core turns the thermometer outputs of the two flash sub-ADCs into equalised
decisions on a 16-bit word at 500 MHz. It captures both sub-ADCs on the 4 GHz
``clk_adc``, counts the ones of each thermometer, gathers eight samples from each
sub-ADC into a word, and equalises every sample with the weight bank of the
sub-ADC that took it. Sign-sign LMS adapts each bank on its own samples, and a
baud-rate Mueller-Muller CDR steers the interpolator from the raw codes. A
sequencer trims the comparators and brings the link up after reset, and a PRBS7
checker watches the decisions. A register file holds the trims, weights,
interpolator code, loop settings and control bits.

Capture and word format
-----------------------

Sub-ADC A evaluates while ``clk_adc`` is high and is captured on the falling
edge. Sub-ADC B evaluates while ``clk_adc`` is low and is captured on the next
rising edge, so each pair holds an A sample followed by the B sample taken half a
cycle later. The code of a sample is the number of ones among its 15 comparator
outputs (0 to 15), which tolerates bubbles in the thermometer.

In cal, the output of comparator k alone (k from the one-hot ``cal_sel``) is
gathered beside the ones count, eight decisions of each sub-ADC a word, oldest in
bit 0. The ones count cannot serve the trim, because one untrimmed neighbour that
reads wrong at tap k moves the count whatever comparator k decides.

``clk_word`` is ``clk_adc`` divided by 8 inside rx_core. A word holds 16
consecutive samples, the oldest in bit 0. Even bits come from sub-ADC A and odd
bits from sub-ADC B.

``rst_n`` is asserted asynchronously and released through two flip-flops in each
clock domain (``adc_release`` on ``clk_adc``, ``word_release`` on ``clk_word``).
The divider starts eight ``clk_adc`` edges after the ``clk_adc`` release, and the
datapath runs from the first word edge after ``word_ready``, one word behind the
``clk_word`` release. ``data_valid`` is asserted when every stage holds samples
taken after that. After idle it returns six words after the synchronised
``idle`` falls. The checker and the co-simulation log ignore words without it.

Timing exceptions
~~~~~~~~~~~~~~~~~

The ``clk_adc`` domain holds registers, the divider and its registered phase
decodes, and one multiplexer or gate ahead of a register at most. The raw
thermometer words shift through the demux on every edge, and only the hold
registers and their load count wait for the run enable.

Sub-ADC A is taken on the falling edge of ``clk_adc`` and stays there through its
own demux and hold registers, each stage half a period after B's, so both hold
words carry the same samples as before and no data path crosses between the
edges. One register pair does cross: ``hold_early_a`` on the rising edge, whose
only load is ``hold_phase_a`` on the falling edge. Every load enable of A's
falling-edge registers fans out from ``hold_phase_a`` over whole periods, so A's
phase against the divider is fixed whichever edges release the registers from
reset.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Path
     - Constraint
     - Reason
   * - every path captured on ``clk_adc``
     - 22 ps of setup uncertainty
     - routed runs of one RTL have spread by 8.8 ps in worst ``clk_adc`` setup
       slack, so the repair aims at 22 ps of room and the setup rows judge with it
   * - ``hold_early_a`` (rising edge) to ``hold_phase_a`` (falling edge)
     - half a period with ``clk_adc`` high for 45 % of it, 112.5 ps
     - the one pair between the two edges; 45 % is the clock driver's duty limit
   * - hold registers to the ``clk_word`` registers
     - four ``clk_adc`` periods of setup and of hold (1 ns)
     - B's hold is loaded on the edge on which the divider wraps, four edges before
       ``clk_word`` rises, and A's half a period later; the ones counts and the
       cal readback are formed here
   * - ``clk_word`` registers to the run enable and the interpolator registers
     - eight ``clk_adc`` periods (a whole word)
     - both load only on the ``clk_adc`` edge of the next rising ``clk_word`` edge
   * - release of the ``clk_adc`` registers from ``adc_release[1]``
     - eight ``clk_adc`` periods
     - the divider, the load decodes and the run enable stand still until
       ``adc_release[9]`` rises, so every register holds its reset value meanwhile
   * - ``rst_n``
     - not timed
     - each domain releases it through its own two flip-flops
   * - trims, ``cal_en``, ``cal_sel``, ``clk_en_a``, ``clk_en_b``
     - a whole word from the mean ``clk_word`` arrival
     - levels; the sequencer votes six words after it applies a trial
   * - ``pi_sign``, ``pi_signb``, ``pi_sel``, ``pi_selb``
     - within the ``clk_adc`` period after their loading edge
     - a code step moves one cell, so an edge inside the settling sees the old or
       the new cell

The interpolator registers load a code eight ``clk_adc`` periods after
``pi_code`` moves, on the ``clk_adc`` edge of the next rising ``clk_word`` edge.
The model reads the new code at sub-ADC B's edge half a period after that load
and times the next period from it.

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

Adaptation
----------

Sign-sign LMS runs on each bank apart, over the eight samples of its sub-ADC in a
word. The error of sample k is ``e[k] = y[k] - 4*level*s[k]``, where ``level`` is
the bank's data level (unsigned, 0 to 255). Each sample votes +1 or -1 on every
register of its bank:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Register
     - Vote that raises it
   * - wpre, w1, w2, w3
     - ``sign(e[k])`` differs from the sign of ``x[k+1]``, ``x[k-1]``, ``x[k-2]`` or ``x[k-3]``
   * - dfe
     - ``sign(e[k])`` equals ``s[k-1]``
   * - dc
     - ``e[k] >= 0``
   * - level
     - ``sign(e[k])`` equals ``s[k]``

The votes of a word are summed, scaled by 2^-shift of one register step and added
to a 12-bit fraction kept for each register. A carry out of the fraction moves
the register by one step, at most one step a word, and a register stops at the
ends of its field. Only one word in 2^rate is used. The word under update waits
one word for the first sample of the next word, which is the pre-cursor of its
last sample.

The LMS reports settled when, over 2^window used words, no register of either
bank has moved more than two steps net.

Clock recovery
--------------

The detector is the baud-rate Mueller-Muller form taken on the raw ADC levels
``x`` with the final decisions ``s``:

.. code-block:: text

   z = sum over the 16 samples of (x[k]*s[k-1] - x[k-1]*s[k]) - 16*lock_offset

``z`` averages ``16*(h(+1) - h(-1))``. No adapted tap enters it, so the LMS cannot
cancel it. A positive ``z`` means the samples are early and raises the
interpolator code, which samples later. ``lock_offset`` (signed, in 10 mV) places
the lock point where ``h(+1) - h(-1)`` equals it.

Each word the sign of ``z`` adds 2^kp_shift to the phase and 2^ki_shift to the
frequency integrator, both in 1/4096 code, and the integrator adds to the phase
every word. An offset of +100 ppm is 0.1024 code a word, so the integrator settles
near 419. The phase moves the interpolator code by at most one code a word,
which switches exactly one interpolator cell, across a quadrant boundary and the
wrap from 127 to 0 too. From the oldest sample of a word to the interpolator
register the loop takes at most 7.75 word cycles.

The CDR reports settled when, over 2^window detector words, the up and down
votes differ by no more than the threshold.

Bring-up
--------

The sequencer leaves reset 16 words after ``rst_n`` and takes the steps below in
turn. Each step has its own time-out in words. A step that times out sets its bit
in the sequencer status and bring-up goes on with the next step.

.. list-table::
   :header-rows: 1
   :widths: 8 14 48 30

   * - State
     - Step
     - Ends when
     - Time-out (reset value)
   * - 0
     - reset
     - 16 words have passed, with the sub-ADC clocks gated
     - none
   * - 1
     - trim
     - every comparator has been searched without a failure
     - 2500 words (5 us)
   * - 2
     - CDR acquire
     - the CDR reports settled
     - 5000 words (10 us)
   * - 3
     - LMS adapt
     - the LMS reports settled
     - 30000 words (60 us)
   * - 4
     - PRBS lock
     - the checker, cleared on entry, is locked
     - 500 words (1 us)
   * - 5
     - run
     - the CDR and the LMS keep tracking
     - none

In the trim step ``cal_en`` is asserted and ``cal_sel`` selects comparator k of
both sub-ADCs at once, for k = 0 to 14. A 6-bit successive approximation starts
at code 32. Each trial applies its code and votes on the sixth word after it,
whose eight decisions of comparator k must hold a majority of five. The trims
and ``cal_sel`` have a whole word to reach the comparators and nine ``clk_adc``
periods to settle, and the voted word is two words through the capture, so its
first sample is taken 26 ``clk_adc`` periods after the trial's edge against the
17 needed. A higher trim code lowers the threshold, so a high vote drops the
trial bit. A comparator takes 37 words, and all 15 take 556 words (1.11 us).
During a trial the code reaches the comparator directly, and the register file
takes it one word later.

A comparator whose six votes never changed has run into an end of the range
(code 0 or 63) and sets its bit in ``trim_fail_a`` or ``trim_fail_b``. When a
pass over the 15 comparators ends with failures, the failed comparators are
searched again until the step times out. A search cut short by the time-out
leaves the code at the end its votes pointed to.

Idle
----

``idle`` is synchronised by two ``clk_word`` registers. While it is asserted,
``clk_en_a`` and ``clk_en_b`` are low, the capture, FFE and DFE registers hold,
``data_valid`` is low and the checker releases lock. The trims, weights, DC
terms, data levels, interpolator code and CDR integrator keep their values, and
the interpolator and ``clk_word`` keep running. The sequencer pauses with its
time-outs. A trim trial in flight is lost, and the search of that comparator
starts again from code 32 after wake.

After wake the CDR runs at once, while the LMS stays held until the CDR reports
settled again, or until the CDR acquire time-out has passed.

Manual mode
-----------

With ``manual`` set the sequencer stays in its reset step, the CDR and the LMS
are frozen, and the trims, weights and interpolator code are used as written.
``cal_en``, ``cal_sel``, ``clk_en_a`` and ``clk_en_b`` then come from their
registers, with ``idle`` still gating the clocks. Clearing ``manual`` starts
bring-up again from the reset step, from the trims and weights the registers
hold.

Register port
-------------

Registers are written on the rising edge of ``clk_word`` while ``reg_we`` is
high. ``reg_rdata`` is registered and returns the register at ``reg_addr`` one
``clk_word`` cycle later. Bits outside a field read as 0 and are dropped on
write. Addresses not listed read as 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 8 56

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - control
     - 5:0
     - 0x08
     - control bits, below
   * - 0x01
     - pi_code
     - 6:0
     - 0
     - interpolator code, moved by the CDR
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
   * - 0x04
     - cal_sel
     - 14:0
     - 0
     - ``cal_sel`` in manual mode
   * - 0x05
     - cdr_gain
     - 7:0
     - 0x2a
     - kp_shift in 3:0, ki_shift in 7:4 (12 at most)
   * - 0x06
     - lock_offset
     - 7:0
     - 0
     - signed lock-phase offset of the detector, in 10 mV
   * - 0x07
     - cdr_lock
     - 11:0
     - 0x820
     - settling threshold in 7:0, log2 of its window in 11:8
   * - 0x08
     - lms_step
     - 15:0
     - 0x7777
     - shift of wpre to w3 in 3:0, dfe in 7:4, dc in 11:8, level in 15:12 (12 at most)
   * - 0x09
     - lms_control
     - 14:0
     - 0x7f81
     - rate in 3:0, log2 of the settling window in 7:4, adaptation enable of wpre, w1, w2, w3, dfe, dc and level in 14:8
   * - 0x0a
     - trim_limit
     - 15:0
     - 2500
     - trim time-out in words
   * - 0x0b
     - acquire_limit
     - 15:0
     - 5000
     - CDR acquire time-out in words, also the longest LMS hold after wake
   * - 0x0c
     - adapt_limit
     - 15:0
     - 30000
     - LMS adapt time-out in words
   * - 0x0d
     - lock_limit
     - 15:0
     - 500
     - PRBS lock time-out in words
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
   * - 0x36, 0x3e
     - level
     - 7:0
     - 96
     - data level, unsigned
   * - 0x40
     - sequence
     - 9:0
     - 0
     - read only, below
   * - 0x41
     - trim_fail_a
     - 14:0
     - 0
     - read only, comparators of sub-ADC A whose search failed
   * - 0x42
     - trim_fail_b
     - 14:0
     - 0
     - read only, the same for sub-ADC B
   * - 0x43
     - frequency
     - 15:0
     - 0
     - read only, CDR integrator in 1/4096 code a word, signed
   * - 0x44
     - cal_word
     - 15:0
     - 0
     - read only, comparator-k word of sub-ADC A in 7:0 and B in 15:8

Weights, ``dfe`` and ``dc`` are two's complement in their field (0x7f is -1 for a
weight, 0xff is -1 for ``dfe`` and ``dc``). Trim code 27, the balance code, is
closest to zero correction, and a higher code lowers the comparator's threshold.
The reset code 32 lies five codes above it. Trim i drives
``trim_a[6i+5:6i]`` (or ``trim_b``). The loops write the trims, weights, data
levels and interpolator code into the same registers, so a read returns the
value in use. A write from the port wins over a loop update in the same word.

The sub-ADC clocks are gated in the reset step, and in manual mode until
``clk_en_a`` and ``clk_en_b`` are set. Both track-and-holds then track and every
comparator rests in reset, which gives the front end a single, well-defined
operating point at power-up.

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
     - drives ``cal_en`` in manual mode (T/H and ladder calibration mode)
   * - 1
     - clk_en_a
     - 0
     - drives ``clk_en_a`` in manual mode
   * - 2
     - clk_en_b
     - 0
     - drives ``clk_en_b`` in manual mode
   * - 3
     - check_enable
     - 1
     - runs the PRBS7 checker (while 0 the count holds and lock is released)
   * - 4
     - check_clear
     - 0
     - holds the error count at 0 and the checker out of lock while set
   * - 5
     - manual
     - 0
     - manual mode: no bring-up, CDR and LMS frozen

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
     - a comparator search has failed (``trim_fail`` output)
   * - 2
     - timeout
     - a bring-up step has timed out (``timeout`` output)
   * - 3
     - idle
     - the ``idle`` input after a two-stage synchroniser

.. list-table:: Sequence (0x40)
   :header-rows: 1
   :widths: 10 20 70

   * - Bits
     - Name
     - Function
   * - 3:0
     - state
     - bring-up step, 0 to 5 as listed under Bring-up
   * - 7:4
     - step_timeouts
     - time-out of trim, CDR acquire, LMS adapt and PRBS lock, in that order from bit 4
   * - 8
     - cdr_settled
     - the CDR reports settled
   * - 9
     - lms_settled
     - the LMS reports settled

The interpolator is steered by a sign for each of its two phases and a select
for each of its 32 cells, decoded from ``pi_code`` and registered on ``clk_word``
with their complements, so the interpolator holds no decode of its own.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - High when
   * - pi_sign[0], pi_signb[0]
     - 1 each
     - phase a takes -I: ``pi_code[6] ^ pi_code[5]`` (pi_signb is the complement)
   * - pi_sign[1], pi_signb[1]
     - 1 each
     - phase b takes -Q: ``pi_code[6]``
   * - pi_sel[j], pi_selb[j]
     - 32 each
     - cell j is on phase b: ``(j < pi_code[4:0]) ^ pi_code[5]``

Reset gives the controls of code 0. A step of one code moves exactly one cell by
a quarter turn, at a quadrant boundary too, and a sign changes only where at most
one cell is on that phase. ``geoflash.clocks.code_controls`` gives the same levels
for the decks, and a test compares the two over all 128 codes. The trims come from
the register flip-flops, except the comparator under trial in the trim step.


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
code and control bits, with ``manual`` set and the checker enabled. The control
word of the lane is therefore 0x2e. In manual mode the lane sees the preloaded
trims, weights and code unchanged, ``cal_en`` and ``cal_sel`` low and both sub-ADC
clocks on, and the data words are those of the release before the loops were
added.

The wrapper logs every valid word to ``words.txt`` as one line:

.. code-block:: text

   W <time_ps> <data hex> <y0> .. <y15> <code0> .. <code15> <checker errors>

``y`` and ``code`` are those of the word's own samples, sample 0 first. The error
count is the checker's at the same ``clk_word`` edge, one word behind ``data``.
