# Abutted guard rings of unequal height

Generated nfets and pfets were placed with their guard rings overlapping, so
that neighbours share one ring. Where a short ring (W = 2 um) met a taller
one (W = 4 um or the input pair), each ring kept its own column of tap
contacts on the shared edge. The two columns start at different heights and
end up closer than 0.17 um (licon.2). The short device was redrawn with
`glc 0` or `grc 0` on that side, which leaves the taller ring's contacts
alone on the shared edge.

The metal1 ties on the ring's bottom or top edge (`viagb` and `viagt` at
100 %) failed mcon.2 for the same reason, even between rings of equal size,
because both rows run into the shared corner. At 80 % coverage the rows stop
short of the corners. Note that the sign-off KLayout deck passed these mcon
pairs while Magic's own count did not, so both counts must be read.
