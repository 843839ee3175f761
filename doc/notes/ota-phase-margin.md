# OTA phase margin at light load

Once the input gm was raised for noise, the phase margin with the lightest load (0.1 pF) fell to 59 to 63 degrees. The Miller capacitors were raised to 5.15 pF and the nulling resistors from about 1.6 to 2 kohm, which gives 68 degrees or more at every corner.

The stability bench breaks each integrating loop with a 1e9 H inductor, which resonates with the input capacitance at a few hertz and added 360 degrees to the unwrapped phase. The bench now reads the wrapped phase and unwraps only above +90 degrees, so that a lag past -180 degrees still reads as a negative margin.
