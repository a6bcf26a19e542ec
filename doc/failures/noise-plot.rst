Noise bench read no spectrum
============================

The first pump_noise deck read ``onoise_spectrum`` right after ``noise`` and found nothing.
ngspice leaves the integrated noise as the current plot and the spectrum in the plot before it, so the deck now runs ``setplot previous`` first.
The check of the poly resistor also lost its resistance and temperature when the plot changed, so the spectrum value is kept in a variable and the operating point comes after the noise run.
A noise input source without an AC value stopped the run as well; both inputs now carry ``ac 1``.
