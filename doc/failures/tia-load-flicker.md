# TIA noise from the mirror load

The first cut of the TIA op-amp had an nfet_01v8 mirror load of W = 10 um and L = 0.5 um under the pMOS input pair. With C0 of 4.15 pF and an ideal 4.15 pF standing in for the array, the input current noise at 9.88 MHz was 5.1 pA/rtHz against a budget of about 2.4 pA/rtHz for the TIA and Rf together.

The .noise breakdown showed that the two load transistors gave 2.5 times the output noise of the input pair, and that most of it was flicker noise. At 5 um2 of gate area the flicker corner of nfet_01v8 lies well above 10 MHz.

We lengthened the load to W = 30 um and L = 2 um, which lowered both its flicker noise and its gm. The input noise fell to 2.9 pA/rtHz with the ideal array. The load later went to L = 1 um to match the second stage (see tia-systematic-offset.md).
