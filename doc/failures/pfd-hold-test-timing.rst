PFD hold test timed for a short reset
=====================================

After the reset delay chain was lengthened, the hold test of benches/pfd.sp failed at slow, sf and fs (hold_ok = 0). The test raised DIV again 5 ns after it fell at 70 ns and read its first window from 80 ns, which assumed a reset pulse of about 2 ns. At slow the reset pulse is 11.1 ns, so the second DIV edge arrived while the flip-flops were still held in reset and DN was never set. The DIV edges now fall at 90 ns and rise at 95 ns, and the windows start at 100 ns and 285 ns, clear of a reset pulse up to 15 ns. The test passes at all five corners.
