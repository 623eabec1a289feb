# Summing node self-tail

The design review asks that the summing node's own tail, h2 to h40 of a one-bit pulse with the DAC idle, stay
below 2 % of h0 at every pole code. With the committed preamp (150 ohm degeneration with a 38 x 38 um MIM across
it) the largest tap is h2, an undershoot of 2.62 % of h0 at tt_025C_1v80, 3.57 % at ss_125C_1v71 and 3.69 %
at ss_n40C_1v71. It is the recovery of the preamp's own peaking, so the pole code hardly moves it. Every attempt
below changed the degeneration MIM and nothing else.

A smaller MIM moves the zero up and takes the undershoot out, but it also takes away the peaking that the front
end relies on. We required preamp_ac to stay near the committed cell at tt_025C_1v80, which has a DC gain of 1.63,
a gain of 2.14 at 800 MHz and 2.35 dB of peaking.

| Attempt | MIM | Own h2, tt_025C_1v80 | Own h2, ss_n40C_1v71 | Gain at 800 MHz, peaking (preamp_ac, tt_025C_1v80) |
|---|---|---|---|---|
| committed | 38 x 38 um | −2.65 % (2.62 % over all codes) | 3.69 % over all codes | 2.14, 2.35 dB |
| 1 | 22 x 22 um | +0.01 % | 0.11 % (largest tap) | 1.72, 0.48 dB |
| 2 | 30 x 30 um | −0.71 % | not run | 1.94, 1.52 dB |
| 3 | 34 x 34 um | −1.52 % | −2.32 % | 2.05, 1.98 dB |

All figures are schematic. The own h2 of attempts 2 and 3 and of the committed cell comes from plain ngspice runs
of the sumnode_dr4 deck at pole code 15 only, read 2 UI after the peak. Attempt 1 at ss_n40C_1v71 is the largest
|h2..h40| over all 16 codes from `signoff sim` (bench sumnode_dr4), and 0.14 % at ss_125C_1v71 in the same way.
The committed figures over all codes are `signoff sim` runs of the same bench.
The preamp_ac figures and attempt 1 are `signoff sim` runs made with the earlier 0.42 pF pole capacitor, which
does not load the preamp. With the present pole network the committed cell gives 2.13 and 2.33 dB.

Attempt 1 meets the limit with a wide margin but loses 1.9 dB at 800 MHz, and attempt 2 still loses 0.8 dB.
Attempt 3 keeps the peaking within 0.4 dB and passes at tt, but fails at ss_n40C_1v71, where the preamp peaks
most. We kept the committed MIM. DR-4 stays unmet with the committed figures in the summing node's note.

A way out that we did not try is to shape the peaking differently, for example a second, smaller zero in the
load, so that the response settles within 2 UI. The front end's total tail also includes the attenuator's
own undershoot, which is larger than the summing node's at the slow corners.
