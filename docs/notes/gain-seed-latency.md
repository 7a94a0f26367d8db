# logic: the first g a cycle late at slow, so run S closed on REF edge 12

Seen: the CI run of 9ec6031 (.ci/run on a clean clone, 62 minutes, SIGNOFF
FAIL): run S at slow printed no figures, "the loop closed on REF edge 12,
not 11 as placed"; tt and fast closed on edge 11 and their T runs at every
corner too.

Cause: gain_est's seed divider (2^21 / S, S the first two periods' sum in
taps) takes four clocks when S > 64 and five otherwise; 64 was a wrong
bound. The quotient's bits above 15 are zero as soon as S > 32, but with
S > 64 the four-clock path needs periods over 32 taps, and at slow the TDC's
33 ps taps give about 30 at 994 MHz, so the first g, and the loop's closing,
came a cycle later than at tt and fast (the loop bench places REF for the
closing on edge 11).

Fix: the four-clock path for S > 32 (periods over 16 taps: 30 at slow, 45
at fast's 20 ps taps and 1.12 GHz, acquisition's fastest code), starting
from the remainder 32; a bench of the divider alone (198 seeds, S from 6 to
399) gives 2^21/S exactly on both paths, and the logic bench passes (0
failures).
