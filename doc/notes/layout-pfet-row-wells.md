# N-well gaps in a row of generated pfets

Each pfet from the kit's generator brings its own n-well, 0.18 um outside its guard ring. At a 3 um pitch the wells of neighbours end a fraction of a micron apart, which fails nwell.2a (1.27 um). One n-well rectangle painted over the whole row removed those errors but made Magic report varac.7 on every pfet. Filling only the gap between neighbouring wells, up to the lower of the two, is clean in both decks.
