=====================================
Control logic registers
=====================================

1 Register port
===============

The register block sits in the reference clock domain. A write takes effect
on the rising clk edge while ``reg_we`` is high, and ``reg_rdata`` follows
``reg_addr`` combinationally. Every register is eight bits wide, and unused
bits read as zero. The reset values marked as parameters come from the module
parameters of ``pll_logic`` (for example ``DAC_RESET``), so a warm start can
be built into the netlist.

2 Register map
==============

The sixteen addresses are listed below.

======= ================ ====== =========================================
Address Name             Access Contents
======= ================ ====== =========================================
0x0     CONTROL          RW     enable, standby, warm, skip_cal, restart
0x1     OVERRIDE         RW     band, dac and delay overrides
0x2     BAND_SET         RW     band override value
0x3     DAC_SET_HIGH     RW     dac override value, bits 9 to 2
0x4     DAC_SET_LOW      RW     dac override value, bits 1 and 0
0x5     DELAY_SET        RW     dtc and dtf override values
0x6     GAIN             RW     integral gain shifts
0x7     PULSE            RW     pulse width code
0x8     SETTLE           RW     settle cycles of a skipped calibration
0x9     STATUS           RO/W1C sequencer state and flags
0xA     BAND_READ        RO     band code in use
0xB     DAC_READ_HIGH    RO     dac code in use, bits 9 to 2
0xC     DAC_READ_LOW     RO     dac code in use, bits 1 and 0, calibrated
0xD     DELAY_READ       RO     dtc and dtf codes in use
0xE     COUNT_HIGH       RO     last fb count, bits 11 to 4
0xF     COUNT_LOW        RO     last fb count, bits 3 to 0
======= ================ ====== =========================================

3 Fields
========

The fields of each register are given in the following table. A gain shift
of n steps the integral accumulator by 2^n / 4096 LSB of the DAC a cycle, so
10 is 1/4 LSB, 6 is 1/64 LSB and 15, the largest, is 8 LSB.

============ ==== ============== ============== ==================================================
Register     Bits Field          Reset          Function
============ ==== ============== ============== ==================================================
CONTROL      0    enable         1              Low parks the sequencer in STANDBY, clears the
                                                record of TRACK and lowers ``bias_en``.
CONTROL      1    standby        0              High enters STANDBY. Low wakes the loop.
CONTROL      2    warm           WARM_RESET     A restart goes to CAL_DT with the stored codes
                                                instead of BAND.
CONTROL      3    skip_cal       SKIP_CAL_RESET CAL_DT keeps the stored delay code and leaves for
                                                TRACK after SETTLE cycles.
CONTROL      4    restart        0              Writing 1 restarts the sequence. Reads 0.
OVERRIDE     0    band           0              The band code follows BAND_SET.
OVERRIDE     1    dac            0              The integral accumulator is loaded from the
                                                DAC_SET registers every cycle.
OVERRIDE     2    delay          0              The delay code follows DELAY_SET.
BAND_SET     4:0  band_setting   BAND_RESET     Band override value.
DAC_SET_HIGH 7:0  dac_setting    DAC_RESET      DAC override value, bits 9 to 2.
DAC_SET_LOW  1:0  dac_setting    DAC_RESET      DAC override value, bits 1 and 0.
DELAY_SET    7:4  coarse_setting DTC_RESET      Coarse delay override value.
DELAY_SET    3:0  fine_setting   DTF_RESET      Fine delay override value.
GAIN         3:0  acquire_shift  10             Starting gain of ACQUIRE.
GAIN         7:4  track_shift    6              Gain of the FTL in TRACK.
PULSE        1:0  pulse_width    PW_RESET       Pulse width code on ``pw``.
SETTLE       7:0  settle_cycles  SETTLE_RESET   Cycles spent in CAL_DT when skip_cal is set.
STATUS       2:0  state          reset state    Sequencer state, coded as in section 4.
STATUS       3    locked         0              Set on entry to TRACK from CAL_DT or to CAL_FAIL.
                                                A wake clears it until the wake crossing check
                                                has passed and one count window has read
                                                inside the loss-of-lock limits of section 5.
                                                It stays low while inverted is set.
STATUS       4    lost           0              Lock was lost since the last clear. Writing 1
                                                clears it.
STATUS       5    cal_fail       0              The last calibration failed.
STATUS       6    inverted       0              The last wake settled on the other crossing than
                                                the one calibrated.
STATUS       7    track_reached  0              TRACK was reached in this lock attempt.
DAC_READ_LOW 7    calibrated     0              The delay code in use comes from a passed CAL_DT
                                                walk. A skipped calibration leaves it low, and
                                                BAND, CAL_DT, CAL_FAIL and enable low clear it.
============ ==== ============== ============== ==================================================

The band, dac and delay codes in use are the outputs of the block, so a read
of BAND_READ, DAC_READ or DELAY_READ shows an override as soon as it applies.
The two halves of the dac and the count are read at different times and can
tear while the loop is running.

4 State codes
=============

The state field and the ``state`` output use the codes below.

===== ========= ====== ========= ============== ============================
Code  State     cp_en  inj_en    ring_en/div_en Integral path
===== ========= ====== ========= ============== ============================
0     BAND      0      0         1              held at mid code 512
1     ACQUIRE   1      0         1              PFD early, gain 1/4 to 1/4096
2     CAL_DT    1      0         1              held
3     TRACK     0      1         1              sampler XOR, wake gain, 1/64 LSB
4     STANDBY   0      0         0              frozen
5     CAL_FAIL  1      0         1              PFD early, 1/4096 LSB
===== ========= ====== ========= ============== ============================

The pump is parked in BAND, so vp rests at vmid while the band search counts
the free-running ring.

5 Sequencer figures
===================

The thresholds and counts that the sequencer applies are fixed in the RTL and
are listed below for verification. Counts are of fb rising edges in a window
of 1024 clk cycles, taken through a Gray-coded counter in the fb domain.

============================== ===============================================
Item                           Value
============================== ===============================================
Lock count                     1024, one count is 0.1 % of frequency
ACQUIRE exit                   count within 1022 to 1026 and a balanced block
                               at gain shift 0
Balanced block                 32 to 224 early decisions in 256 cycles
Gain schedule                  one halving at the end of each balanced block
Loss of lock                   count outside 1020 to 1028, or dac at 0 or 1023
Window on a state entry        a window that closes on the edge entering a
                               state is not judged
Delay walk                     one fine step when the vote reaches +16 or -16
Fine carry                     fine 15 up gives coarse + 1 and fine 4, fine 0
                               down gives coarse - 1 and fine 11
Averaging                      512 cycles from the first reversal, mean of
                               the last 256, rounded to a fine step
Calibration timeout            4096 cycles from CAL_DT entry
Reset release                  second clk edge after ``rst_n`` rises
Skipped calibration            TRACK on the SETTLE-th clk edge after release
Wake crossing check            as the last wake gain stage ends, 240 cycles
                               after a wake into TRACK
Wake gain                      1/2 LSB a cycle for 112 cycles (1/4 LSB from
                               the first slip on), 1/8 LSB for 64 cycles,
                               1/32 LSB for 64 cycles, then the TRACK gain
Wake slip                      stage-2 sign turns while stage-1 holds, from
                               the fifth cycle after a wake to the end of the
                               wake gain
Wake slip step                 4 LSB for the cycle of each slip, raising the
                               dac when the XOR sign after it is early
============================== ===============================================

The fine carry assumes 12 fine steps to a coarse step (parameter
``FINE_PER_COARSE``). At the three corners the line has about 11.5 (ff) to
13.5 (tt, ss), so there the carry moves the delay by half a step to about two
and a half steps, and never back. The corners pair ff with -40 C and ss with
125 C. The fine loads are gate capacitances, which follow temperature far
more than the coarse inverters' delays do, so inside the specified supply and
temperature ranges the ratio spreads much wider: at fast and hot the up carry
can move the delay back, and at slow and cold it moves it forward by many
fine steps. No project bench runs the line at those two conditions. The late
sign of the calibration and of the FTL is
``sign1 ^ sign2 ^ FTL_POLARITY``, and a late sign raises both the delay code
and the dac code.

6 DAC outputs
=============

The integral code leaves the block through flops only, so no carry of the
delta-sigma reaches the DAC's switch gates as a glitch. The code c of the
delta-sigma splits into a unit k = c >> 5 and a tap j = c & 31, and the
outputs below are all registered on clk. A code change from the integral path
reaches them one cycle after the accumulator, while a load (an override or
the band search code) reaches them on its own edge.

========= ===== ==================================================
Port      Width Contents
========= ===== ==================================================
dac       10    code c, for status, the model and the benches
dac_top   32    bit u high for u < k (unit to the load's top)
dac_fine  32    bit u high for u = k (unit to the tap)
dac_dump  32    bit u high for u > k (unit to the dump)
dac_tap   32    bit t high for t = j
========= ===== ==================================================
