# Olispan registers

The APB register block of olispan_ctrl (rtl/regs.sv), in the pclk domain.
APB3 without wait states: pready is always high; a write takes effect in the
access phase (psel, penable and pwrite high); prdata is 0 unless a read is
selected. Addresses are byte addresses on paddr[5:0], one 32-bit word each;
paddr[1:0] are ignored. Bits not listed read 0 and ignore writes. pclk may
run at up to 100 MHz (`make sta` times it at 10 ns).

Settings cross to the ckr and div domains by a toggle handshake (the whole
group at once, a few cycles of the slower clock); status returns by a
handshake bundle from ckr (a consistent snapshot, updated every few ckr
cycles while ckr runs) and, for LOCK, a two-flop synchroniser.

Reset values are those of the IP as delivered (olispan_ctrl's parameters at
their defaults). The loop bench's transistor runs compile the logic with
other presets (CAL_EN and DITH_EN clear, their codes and KINV from the DCO
fit): benches/cosim/loop_top.sv.

| addr | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | NFRAC | [24:0] | rw | 19.875 (0x13E0000) | N_c, the carrier's divide ratio, unsigned 5.20: f_out = N_c x 50 MHz with spread off. A write outside 15.92..20.0 (16693330..20971520), or with bits [31:25] set, is refused: NFRAC keeps its value and STATUS.NERR is set. The ckr and div copies of the triangle take the new value together with their step. |
| 0x04 | FTUNE_LOCK | [7:0] | rw | 128 | manual mode (CAL_EN clear): the tuning word the loop starts from, ftune polarity (the DCO's fine pins are ~ftune; a higher ftune is a higher frequency). |
| 0x08 | BAND | [3:0] | rw | 8 | manual mode: the coarse band, DCO polarity (1 = a varactor on = slower). |
| 0x0C | HDR | [1:0] | rw | 1 | manual mode: the header legs (a higher code is faster). |
| 0x10 | KINV | [15:0] | rw | 125.0 (32000) | manual mode: f_ref / Kdco-hat in fine LSB per UI, unsigned 8.8. Acquisition measures its own (KINV_MEAS). |
| 0x14 | CTRL | [0] DITH_EN | rw | 1 | the reference dither (15-bit PRBS into refbuf's two dither bits), applied while the loop is closed, with its size gd tracked by the LMS and subtracted in the phase error. |
| | | [1] LOOP_EN | rw | 1 | the loop may close (it closes once g is measured and the sequencer tracks). Clear: fine holds the preset, the integral is cleared. |
| | | [2] CAL_EN | rw | 1 | acquisition: from reset, or when set, the sequencer waits for the bias and acquires (header, band, Kdco-hat, fine preset, a 2 MHz check), then closes the loop; a loss of lock re-acquires from the band search. Clear: manual mode (FTUNE_LOCK, BAND, HDR, KINV; the loop closes at once; a loss of lock only flags). |
| | | [3] SSC_EN | rw | 0 | spread spectrum: N = N_c(1 - 0.005 tri), a 31.49 kHz triangle (794 reference cycles a half period), 0.5% down. Cleared, the triangle runs on to its bottom (N = N_c) and stops there. Acquisition aims at the triangle's centre N_c(1 - 0.0025) while it is set. |
| | | [4] LMS_EN | rw | 1 | the LMS tracking of g (while frac N is not 0) and gd (while dither is on), once the phase rule of the lock detector holds. Clear: g and gd hold. |
| | | [5] PD | rw | 0 | power down: the en pin low (bias and DCO off). ckr then stops and STATUS.CKR_STOP rises. |
| | | [8] RECAL | w | 0 | writing 1 starts acquisition again (with CAL_EN set); reads 0. |
| 0x18 | STATUS | [0] LOCK | ro | 0 | locked: the phase error within 1/16 UI for 16 cycles and the last window of 256 reference cycles counted 256 +- 1 divider edges; held low while CKR_STOP is set. Equals the lock pin. |
| | | [1] LOL | ro | 1 | not LOCK (the lol pin). |
| | | [2] CKR_STOP | ro | 0 | the pclk watchdog saw no heartbeat from ckr (a toggle every 8 ckr cycles) for 256 pclk cycles: the DCO or REF has stopped. |
| | | [3] CAL_FAIL | ro | 0 | acquisition ended flagged (CAUSE says why): the loop is open and the codes hold; RECAL or setting CAL_EN starts again. |
| | | [4] NERR | r/w1c | 0 | an NFRAC write was refused (sticky; write 1 to clear). |
| | | [5] LOL_EVT | r/w1c | 0 | LOCK has fallen since last cleared (sticky; write 1 to clear). |
| | | [6] TRACK | ro | 1 in manual, 0 in acquisition | the sequencer tracks (manual mode, or acquisition done). |
| | | [10:8] CAUSE | ro | 0 | why acquisition failed: 1 no header code reaches the target at band 0, fine 128 (target above the DCO's range); 2 the fine preset can't come within 2 MHz in four tries (no band reaches the target, or fine at its clip 8..247); 3 the fine gain reads implausible (N(fine 0) - N(fine 128) <= 1/2); 4 a reading that needed the TDC's fraction had none (no whole period in the words, or g not measured); 5 the loop, closed, did not lock within 768 cycles or lost lock, three times running. |
| | | [15:12] STATE | ro | 1 (0 in manual) | the sequencer's state: 0 manual, 1 bias wait, 2 header, 3 band search, 4 band + 1, 5 Kdco-hat, 7 division, 8 preset, 9 check, 10 correction, 11 tracking, 12 failed, 13 reading, 14 reading's sums, 15 reading's compares. |
| | | [18:16] LOSS_CAUSE | ro | 0 | the rule of the last loss of lock: bit 0 the divider count, bit 1 the phase (|phi_e| > 1/8 UI, or no valid phi_e, in 8 of 16 cycles), bit 2 fine within 8 LSB of a rail for 64 cycles. |
| 0x1C | CODES | [1:0] hdr, [7:4] band, [15:8] fine | ro | | the DCO's codes now (fine in DCO polarity). |
| 0x20 | KINV_MEAS | [15:0] | ro | 0 | Kdco-hat from acquisition: 128 / (N(fine 0) - N(fine 128)), 8.8 LSB per UI. |
| 0x24 | G | [19:0] | ro | | the TDC step in use, UI per tap, Q0.20 (measured from whole periods before the loop closes, then tracked by the LMS). |
| 0x28 | GD | [19:0] | ro | | the dither step in use, UI, Q0.20. |
| 0x2C | NREAD | [25:0] | ro | 0 | acquisition's last frequency reading, N = f_dco / f_ref, Q6.20. |

## Using it

- From reset with the defaults the IP acquires by itself and locks at
  N = 19.875 (993.75 MHz); program NFRAC first and set RECAL (or let the
  acquisition that follows reset aim at the reset value). Acquisition reads
  the frequency at each code it tries (a divider count at modulus 8 over 32
  reference cycles and the TDC's phase advance over 16, about 0.8 us); the
  logic bench's acquisition cases on the dco bench's tables lock in about
  14-15 us from reset (tb/tb_olispan.sv, cases acq_*).
- Spread: set SSC_EN once locked, or before acquisition (which then aims at
  the triangle's centre). Stopping it returns N to N_c along the ramp; at a
  whole N_c the predicted phase R is then walked to 0 by 1/64 UI a cycle.
- Manual mode (CAL_EN clear) is for bring-up and for the loop bench's runs:
  the codes and KINV are the registers' and nothing re-acquires. A step of N
  by exactly 1/2 in manual mode can leave the loop on the f_ref/2 alias (the
  phase error alternates about a zero mean): LOCK stays low (the count rule)
  but nothing pulls it back; with CAL_EN set, the lock time-out re-acquires.
