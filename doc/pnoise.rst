Phase noise
===========

The specification's stretch row asks for a phase noise of -110 dBc/Hz or better at 1 MHz offset, at tt. The ``pnoise`` bench gives it as ``pn_1mhz_dbc`` from a transient of our merged extraction of ``lcvco``, driven by noise sources sized from the devices' own noise. signoff runs it at tt in CI as a command (``.venv/bin/python -m galena_tank.osc.pnoise --block lcvco``) with its header and netlist, and ``make characterise`` runs it at every corner with Leeson's expression beside it.

How the bench works
-------------------

The block runs at code 7 with VTUNE = 0.6 V, near the middle of the band. The bench takes two ngspice runs.

First a ``.noise`` run at the operating point, with a 1 A AC current source across the tank as the input, gives the output noise of every device at 2.4 GHz and the noise referred to that source. Their ratio is the tank's transimpedance, so each device's output noise divided by it is that device's noise as a current across the tank. The devices must add up to the total within 2%. The devices are grouped by kind (PMOS, NMOS, resistors and other devices), and each group gets one random current source across OUTP and OUTN in the transient.

ngspice's ``trnoise`` gives a new sequence on every run whatever the seed, so the sources are ``trrandom`` Gaussian samples held for 20 ps, with the run's fixed seed. A held sample of standard deviation sigma has a one-sided density of 2 sigma² times the hold, which a probe of one such source into 1 kohm confirmed (2.0e-23 A²/Hz for 1 uA held 10 ps, read from its spectrum). The hold rolls the density off as sinc²(pi f 20 ps), by 0.03 dB at 2.4 GHz and 0.3 dB at the third harmonic. Holding for 10 ps instead took 1.6 times the CPU time on a 60 ns probe and moved the result by 0.4 dB at tt, about the spread of the estimate. These probes are not kept, so their figures have no run to repeat them.

The transient kicks the tank near its final swing, settles for 20 ns, and then runs for one period of the offset and 2% more (1,040 ns in all at a 10 ps step), which holds about 2,430 whole cycles. The rising zero crossings of V(OUTP) - V(OUTN) are fitted to a straight line, and the variance of the timing error's change over a lag of m cycles is taken for m from 1 to 32. For white noise it grows as c m T, and a weighted straight-line fit gives the diffusion constant c. The phase noise is then

    L(df) = f0² c / (pi² f0⁴ c² + df²)

which at 1 MHz is f0² c / df² to within far less than 0.01 dB. Reading the spectrum at 1 MHz instead would need many microseconds to resolve it, so the diffusion costs far less.

The 10 ps steps leave a timing error in each crossing of their own. On a clean sine it read as -160 dBc/Hz or lower, or as no growth at all, in probes that are not kept. To stay clear of it, the sources carry 100 times the noise power and c is divided by 100 again. c is linear in the noise power while the jitter is small, which the runs below show.

Figures
-------

.. list-table:: ``.venv/bin/python -m galena_tank.lcvco.pnoise_study --jobs 4 --out build/characterise/pnoise_study`` on commit 00f0963, ngspice 45, 2026-12-25
   :header-rows: 1

   * - Corner
     - f (GHz)
     - Swing (mV)
     - Noise current (A²/Hz)
     - Phase noise at 1 MHz (dBc/Hz)
     - Leeson (dBc/Hz)
     - Difference (dB)
   * - tt
     - 2.4083
     - 1048.8
     - 1.978e-22
     - -120.08
     - -122.01
     - +1.93
   * - ss_hot
     - 2.4061
     - 892.8
     - 2.257e-22
     - -119.00
     - -120.06
     - +1.06
   * - ss_cold
     - 2.4086
     - 1051.3
     - 1.294e-22
     - -121.44
     - -123.88
     - +2.44
   * - ff_hot
     - 2.3878
     - 1001.1
     - 2.929e-22
     - -118.55
     - -120.05
     - +1.50
   * - ff_cold
     - 2.3943
     - 1162.0
     - 1.823e-22
     - -121.33
     - -123.36
     - +2.03
   * - sf
     - 2.4150
     - 1017.4
     - 1.952e-22
     - -119.44
     - -121.76
     - +2.31
   * - fs
     - 2.4015
     - 1078.5
     - 2.015e-22
     - -120.72
     - -122.22
     - +1.51

At tt the phase noise is -120.1 dBc/Hz, 10.1 dB better than the stretch row asks. The worst corner is ff_hot at -118.6 dBc/Hz. At tt the PMOS pair gives half the tank's noise current (1.00e-22 A²/Hz), the NMOS devices (the pair, the tail, the varactors and the bank switches) 7.5e-23, the resistors (the spiral's series and shunt branches among them) 2.1e-23, and other devices 1.8e-24, as the same study prints them. At code 7 and 0.6 V the block now runs at 2.408 GHz at tt, against 2.382 GHz before the band was re-centred. With the one-row bank and the 19-finger varactor (commit 2805166, 2026-12-24) the same study gave -119.80 dBc/Hz at tt, -118.55 at ff_hot and -122.08 at ff_cold. Every corner but ff_cold is within 0.3 dB of its figure here, and ff_cold is 0.75 dB worse now, which is more than the 0.4 dB that other noise sources moved a run (Limits of the method). The cause has not been looked into.

The study also checks the linearity of the scaling at tt. With 10 times the noise power rather than 100 the result was -120.09 dBc/Hz against -120.08 (-119.79 against -119.80 in the earlier run). In two earlier runs with 10 ps holds, which are not kept, 100 and 1,000 times gave -119.44 and -119.42.

Second opinion
--------------

Leeson's expression is L = (2 F k T / Ps) (f0 / (2 Q df))². With the noise given as the tank current from ``.noise`` (i² = F 4 k T / Rp), Ps = A² / (2 Rp) and Rp = Q 2 pi f0 L, it becomes i² Rp² / A² (f0 / (2 Q df))². Q is the spiral model's at f0 and the corner's temperature, L is the model's 3.246 nH, and f0 and the peak swing A come from the transient. Q cancels, so the figure depends only on L, f0, A and the noise current.

The transient reads 1.1 to 2.4 dB above Leeson at every corner, inside the 6 dB allowed. Leeson's linear picture holds the noise at its operating-point value all the time and lets only the half of it in phase with the tank's quadrature turn into phase noise. In the transient, the random sources are still stationary, but the tank's large swing converts noise near the harmonics into phase noise too, and the swing's own nonlinear capacitances (varactor, bank switches, junctions) turn amplitude noise into phase. Both add phase noise that Leeson leaves out.

Limits of the method
--------------------

* The sources are white and stationary at their operating-point density. The real devices' noise is modulated by the swing (cyclostationary), which the transient does not model, and flicker noise, which would rise below a few MHz offset, is left out.
* Each group's source sits across the tank, not across the device, so a device whose noise reaches the tank through a different path (the tail, at the operating point mostly in common mode) is counted only by its differential share.
* The operating point is the oscillator's balanced point, where both sides of each pair conduct equally.
* The figure is a random estimate. With about 2,430 cycles, probe runs with different sources (not kept) moved it by about 0.4 dB.

Cost
----

One run at a corner took about 530 CPU seconds in the earlier study, almost all of it the 1,040 ns transient (about 0.5 CPU s per simulated ns, against 0.2 in a run without the sources that is not kept, because the held samples put a breakpoint every 20 ps). In the study above, on a host about three times slower, a run took 743 to 862 CPU s with four at a time. The ``.noise`` run takes a few seconds. In CI it runs at tt only. There, with the merged bias chains and KLU for the transient, ``signoff sim signoff/lcvco.toml pnoise -j 4`` took 249.1 CPU s in the clone of the clean-clone run of bca23d4 (the cost notes, Cost of CI), about 2 minutes on a machine of 2 cores.
