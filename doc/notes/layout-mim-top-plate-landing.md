# MIM top-plate landing on metal3

The metal4 strap that joins the top plates of the load capacitor in
ota_integ comes down to metal2 through a via3 and a via2 on a small metal3
landing. With the landing 0.4 um from the bottom-plate metal3, the deck
reported capm.2b (metal3 of a bottom plate at least 1.2 um from other
metal3) and capm.11 (capm at least 1.34 um from unrelated metal3). The
landing was narrowed and moved to the block edge, 1.2 um from the plates,
with the via2 placed below the via3 instead of beside it.
