# Sampling edges and the amplifiers' own edges

In the first cut every "early" edge of a phase came from the same clock edge: INT1 left feedback at the end of P1 at the same instant as X2's clamp opened, and INT2 left feedback at the end of P2 at the same instant as C3's bottom plate opened. A sample could therefore be taken while the amplifier that drives it was already open loop. C2's top plate also left X2 on the slot edge while INT2 was still integrating, which kicked VO late in P2. With an ideal amplifier model, channel A's fitted centre came out 5.8% high.

The logic now opens X2's clamp one clock before the end of P1, and ends the slot waveform (C3's bottom plate, then its top plate through a series switch on the slot's late tap) one clock before the end of P2. C2's top plate reaches X2 only through switches on P1 and P2.
