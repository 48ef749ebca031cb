# OTP read path (cedaro_otp_read)

The OTP read path loads the two trim codes of Cedaro at power-up. After
reset it reads one 16-bit word from the outside OTP array in two bytes,
checks it, and drives the slope code s and the level code l to the trim
mirrors. Until the read ends, and after a failed check, the codes are the
fallback (s = 31, l = 32). The block is synthesisable SystemVerilog
(`rtl/cedaro_otp_read.sv`) with 31 flip-flops, all reset asynchronously.

## 1. Ports

The block has the following ports.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | clock, 8 MHz or more |
| rst_n | in | 1 | reset, asserted low asynchronously, released through a two-stage synchroniser |
| pin_mode | in | 1 | static strap: 1 passes s_pin and l_pin to s and l |
| s_pin | in | 6 | slope code in pin mode |
| l_pin | in | 6 | level code in pin mode |
| otp_rd | out | 1 | read strobe, one clock cycle per byte |
| otp_addr | out | 1 | byte address (0 or 1), valid with otp_rd and in the cycle after it |
| otp_data | in | 8 | byte of the OTP, valid in the cycle after its strobe |
| s | out | 6 | slope code |
| l | out | 6 | level code |
| fault | out | 1 | the check failed and the fallback codes are held |
| done | out | 1 | the read has ended (codes loaded, or fallback with fault) |

## 2. Trim word

The word W is held in two bytes of the OTP. Byte 0 (address 0) holds
W[7:0] and byte 1 (address 1) holds W[15:8]. Its fields are listed below.

| Bits | Field |
|---|---|
| 5:0 | slope code s |
| 11:6 | level code l |
| 15:12 | check = W[3:0] XOR rol(W[7:4]) XOR rol(W[11:8]) XOR 0111 |

Here rol rotates a nibble left by one bit. `otp_bytes(c, l)` in
`cedaro/trim.py` gives the two bytes for the chosen codes, and the
programmer writes exactly those. The check fails for a blank array (all 0,
computed 0111 against a stored 0000), for an all-ones array (computed 1000
against 1111), for every single-bit error, and for every word whose two
bytes are written swapped (the bytes of a word are never equal). The
rotations are there for the last case: a plain parity of the nibbles does
not depend on their order, so with it every swapped word loaded other
codes without a fault.

## 3. Operation

### 3.1 Read sequence

The read starts when the synchroniser releases the internal reset, and each
byte is read with its own one-cycle strobe. The rising edges are counted
from the release of rst_n.

| Edge | State after it | otp_rd | otp_addr | Action |
|---|---|---|---|---|
| 1, 2 | synchroniser | 0 | 0 | internal reset still asserted |
| 3 | READ0 | 1 | 0 | strobe for byte 0 |
| 4 | WAIT0 | 0 | 0 | the OTP drives byte 0 |
| 5 | READ1 | 1 | 1 | byte 0 sampled, strobe for byte 1 |
| 6 | WAIT1 | 0 | 1 | the OTP drives byte 1 |
| 7 | FINISHED | 0 | 0 | byte 1 sampled, word checked, codes or fault loaded, done asserted |

The read therefore ends exactly 7 rising edges after the release. The block
then holds its outputs until the next reset, so the clock can be stopped
once done is asserted.

### 3.2 Codes and fault

If the check holds, s = W[5:0] and l = W[11:6] from the edge that asserts
done. If it fails, s and l stay at the fallback (31 and 32) and fault is
asserted with done. Fault is never asserted before done.

### 3.3 Pin mode

With pin_mode at 1, s and l follow s_pin and l_pin combinationally at all
times, reset included. The read still runs, and fault and done behave as
in normal operation.

### 3.4 Reset

Asserting rst_n clears every register at once, in mid-read as well: otp_rd
and otp_addr go to 0, the codes return to the fallback, and fault and done
are cleared. Every output is defined from the assertion of reset on, with
unknown levels on otp_data at any time outside the cycle that follows a
strobe, and on s_pin and l_pin outside pin mode.

## 4. Timing budget (second review, case 3)

The output must settle within 1 % by 20 us after the supply ramp ends, and
the step from the fallback to the read codes can be 14 % of the output. So
the read must end by 4 us after the ramp ends: reset released at most 2 us
after the ramp, then a read of at most 16 clock cycles at 8 MHz or more
(2 us), which leaves 16 us for the current to settle on the loaded codes.
The block takes 7 cycles (875 ns at 8 MHz). The start-up bench runs the
block in ngspice (d_cosim with Icarus) at every corner, with an 8 MHz
clock, reset released 2 us after the ramp and the OTP holding the corner's
trimmed word: the codes are loaded 2.82 us after the ramp and the output
still settles within the start-up row.

## 5. Verification

The logic bench (`python3 -m cedaro.logic_bench`, bench `logic`) runs
`benches/otp_read_tb.sv` on the RTL in Icarus. Its cases come from
`otp_bytes`: the trimmed codes of the three corners (44/31, 44/47, 46/11),
43/49, 45/13, 0/0, 63/63, 31/32, every slope code and every level code, a
blank and an all-ones array, all 16 single-bit errors of two words, six
words with swapped bytes (each must fail), pin mode, and reset asserted again 1 to 9 cycles after a
release. The expected result of a word is its own codes when `otp_word`
gives back the same word, else the fallback with fault. The testbench's
OTP model drives each byte only in the cycle after its strobe and X
otherwise, and checks that exactly two strobes come, byte 0 first. The
reset test samples all 16 output bits after reset assertion, during reset,
through full and interrupted reads, with X and then Z on the idle OTP port,
and in pin mode.

The bench gave the following figures in the CI run of commit a805b76
(`bash .ci/run`, bench logic).

| Figure | Result | Limit |
|---|---|---|
| cases | 200 | |
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |
| read_cycles (worst case) | 7 | 16 |

The planted fault `tests/faults/otp_check_without_rotation.patch` (the
check without its rotations) gives 1548 failures (`signoff sim` of a
patched copy, after the check gained its rotations).

## 6. Implementation

`flow/run.sh` (bench `flow`) takes the RTL through the stock ORFS flow on
sky130hd, with Yosys reading SystemVerilog through slang. The work folder is
build/flow, or $SIGNOFF_DIR/flow under signoff. The constraints and settings
are listed below.

| Setting | Value |
|---|---|
| Clock period | 100 ns (10 MHz) |
| Clock uncertainty, setup / hold | 0.5 / 0.1 ns |
| Input delay (otp_data, pins), max / min | 30 / 0 ns |
| Output delay, max / min | 30 / 0 ns |
| Output load | 20 fF |
| rst_n | false path (asynchronous, enters only the synchroniser) |
| Derate, early / late | 0.95 / 1.05 (cells and nets) |
| Corners | slow (ss, 100 C, 1.60 V), fast (ff, -40 C, 1.95 V) |
| Slack margins, setup / hold | 0.5 / 0.1 ns |
| Die | 70 x 70 um |

The flow gave the following results in the CI run of commit a805b76
(`bash .ci/run`, bench flow, 76 s on 2 cores). The slacks are the worst of
the slow and fast corners after routing, with the derate.

| Result | Value | Limit |
|---|---|---|
| Routing violations (DRC and antenna) | 0 | 0 |
| Worst setup slack | 37.02 ns | 0 or more |
| Worst hold slack | 0.080 ns | 0 or more |
| Flip-flops | 31 | |
| Standard cells (taps and fill aside) | 143 | |
| Cell area (taps included, fill aside) | 1976 um2 | |

The worst hold path is the removal check from the synchroniser to the
fault register at the fast corner. 49 of the cells are hold buffers on the
input paths, which are constrained with a minimum input delay of 0.
