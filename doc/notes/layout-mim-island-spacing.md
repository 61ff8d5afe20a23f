# Metal3 near a MIM bottom plate

Any metal3 that is not part of a MIM's bottom plate must stay 1.2 um from it (KLayout capm.2b_a, Magic capm.11 measures 1.34 um from the capm). The first pulse_gen layout put the metal3 islands for the top plate connections in 1.8 um gaps between the MIMs and failed both decks. The islands now sit above the MIMs, on tracks at least 1.2 um clear of every plate, and the MIMs are 1.3 um apart.
