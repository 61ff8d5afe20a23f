* ============================================================================
* triangle.inc   500 Hz triangle on bfield for the trip benches
* ============================================================================
* trip_sequence.inc defines ttriangle and amplitude (peak field in mT). Four
* periods start from the negative peak, so that the filtered baseline under
* the thresholds starts with little offset, and return to zero.

vfield    bfield 0 pwl(0 0 {ttriangle} 0 {ttriangle + 50u} {-amplitude}
+   {ttriangle + 1.05m} {amplitude} {ttriangle + 2.05m} {-amplitude}
+   {ttriangle + 3.05m} {amplitude} {ttriangle + 4.05m} {-amplitude}
+   {ttriangle + 5.05m} {amplitude} {ttriangle + 6.05m} {-amplitude}
+   {ttriangle + 7.05m} {amplitude} {ttriangle + 8.05m} {-amplitude}
+   {ttriangle + 8.1m} 0)
.include tick.inc
