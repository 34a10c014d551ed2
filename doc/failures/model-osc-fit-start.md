# osc_fit ran 7.6 MHz slow

The first osc_fit check (model/osc_fit_check.sp, no kit) gave every period 1.17e-3 long, at both vctrl values and at the oscillator output as well as at div.

The integrator source was gated with u(time) to keep it off in the operating point. ngspice evaluates u(0) as 0.5, so the operating point charged the integrator node to half of the current times the 1e12 ohm leak resistor (7.6e9 V). In the transient this charge then drained through the leak resistor at 7.6e9 V / 1000 s, which is a constant 7.6 MHz pulled off the oscillator.

The gate is now the expression `time > 0 ? ... : 0`, which is exactly zero in the operating point. The same check then gave period errors of 4e-8 and 1.4e-7.
