# Datapath faults found by the benches

**Booth correction at the wrong weight.** A negative Booth digit was formed as the complement of its partial product shifted left, with ones also filled into the bits below the digit's weight, while the +1 of the two's complement was added separately at that weight. Each negative digit then added 4^k - 1 units of 2^-20 LSB. The filter bench did not see it, because FINE_NOW has 16 fractional bits, but the register-level bench found FINE_NOW 2 LSB of 2^-16 off after a few hundred edges. We removed the fill, and the filter bench now checks both products against e times the gain for every odd e from -17 to 17 at two gain settings.

**Zero gains on the first edge after reset.** The serial gain multiplier reset its partial products to zero and its bit counter to the end of a round, so the first edge loaded zero products into G KI and G (KP + KI). The loop then ran without gain until the next round, 17 edges later. This was found by running the loop bench wrapper with the RTL in Icarus. The partial products now reset to the products of the register reset values.

**Adders mapped as chains.** See the note on the loop filter path.

Both faults above belong to the four-stage filter, which is replaced by the two-cycle datapath described in the note on the loop filter path. Its Booth digits and serial multiplier are gone.

**Sum of gains truncated once.** y is formed with G (KP + KI) as one registered product, truncated once (then to 20 fractional bits, now to 16), while the accumulator uses G KI truncated on its own. The two differ by at most one unit of the last bit in the gain, which the filter bench's first model, built from G KP e + G KI e, reported as a mismatch of a few units of 2^-23 LSB in y. The model now forms y the same way as the filter, so the bench stays bit-exact.
