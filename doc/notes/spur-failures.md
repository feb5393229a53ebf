# Spur bench failures

## Operating point without KLU

With the TDC, its kit-buffered inputs and the q loads beside the DCO fixture, the operating point failed in dynamic gmin stepping, true gmin stepping and source stepping, and ngspice fell back to a transient operating point that had not finished after 12 CPU minutes. With `.options klu` (as the loop bench's transistor deck uses) Newton converges after dynamic gmin stepping in a few seconds. The spur deck now runs with KLU.

## Bypass moved the carrier

`bypass=1` halved the CPU time of the spur deck, but the carrier came out 1.9 MHz below the fitted 3.2 GHz (3.19812 GHz at tt) and the TDC error wandered from -1 to +3 half steps although both of its inputs come from fixed sources. The fit runs without bypass, so the lock code no longer matched. The option is not used.

## Least squares on a loaded machine

The first sideband fit called `numpy.linalg.lstsq` on a basis of 4096 points and 71 columns. With the eight cores busy, the threaded BLAS took 1.5 s a call and 14 s a fit, against 0.2 s with one thread. The fit now forms the normal equations with `einsum` and solves the 71 by 71 system, which takes 0.15 s on the same machine. The basis is nearly orthogonal over a whole number of line periods, so the system is well conditioned.

## Carrier drift after start

The carrier rises by about 1.1 MHz over the first 60 ns after the operating point (3.1994 GHz in the first reference cycle, 3.2005 GHz from the sixth on at tt), while the bias and the supplies settle. The first fit took the carrier as steady, so the drift smeared into every line. Over windows of eight cycles that start 0, 10, 20 and 30 ns after the first reference edge, the larger reference sideband read -63.3, -73.0, -78.5 and -79.9 dBc at tt, and the lines 12.5 MHz from the carrier read about -41 dBc.

The fit now takes a linear drift of the carrier beside its frequency, common to every line. On the tt waveform of the window that starts 25 ns after the first reference edge, the drift comes out at 8.2 MHz/us, the reference sideband moves from -73.1 to -78.0 dBc, and the lines near the carrier fall to -50 dBc, which shows that most of the earlier near lines were drift. The window stays 25 ns after the first reference edge to keep the deck within its CPU budget.
