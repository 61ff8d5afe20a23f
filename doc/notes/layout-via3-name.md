# Via3 must be painted by its own name

In the sky130A Magic technology the type that joins metal3 to metal4 is called `via3`. The alias `m4contact` does not name it: it lands on the next via up, so a metal3 island under a MIM's metal4 tab stayed apart from the top plate. Magic's DRC saw nothing wrong, and only LVS showed every MIM top plate as a net of its own. The pulse generator paints `via3` for the top plate tabs, next to `m3contact` for via2.
