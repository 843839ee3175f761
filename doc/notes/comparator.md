# Comparator block failures

- Floating capacitor plates and offset-store nodes made the bench's operating point fail. ngspice fell back to a transient operating point, left VAG charging through 50 ohm and 100 nF, and 9 of 12 reads came out wrong. The bench now closes every sel and rd switch until 50 ns before the first frame, so that every plate has a DC path.
- The Miller load of the first preamp stage attenuated the V1 signal to 0.82 and raised the auto-zero kT/C to 58 uV at the fast corner. The input pair is now cascoded, which brings the attenuation to 0.95, and the channel capacitors went from 4 to 5 pF.
- An error of about -2e-4 of V1's offset from VAG came from sel opening together with rd. The edges now come in the order prst, rd, sel.
- A random offset of 18.8 uV (sigma) came from charge mismatch in the small switches that hold the preamp inputs at VAG. Those switches now open about 2 ns before the input short, at minimum size, and the sigma is 11.1 uV.
