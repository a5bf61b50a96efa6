# Sense bench read its detector before it settled

The sense bench averaged det over the last 20 periods of a 3 us run from the steady start. The model bench then showed that at ss_cold det was still falling at 3 us: 0.9020 V averaged over 1 to 3 us against 0.8978 V once settled, at 39 kOhm.

Cause: the steady start sets the Cm voltage and the sine's phase from an AC run, and .ic sets the hold capacitor, but the motional branch, vcm on its 200 ohm and 10 nF, and the TIA output's DC level under signal still settle over several microseconds. The two runs at 37 and 41 kOhm were biased alike but not equally, so the sensitivity read high by 0.02 mV/kOhm at ff and 0.12 mV/kOhm at ss_cold (2.67 against 2.55 mV/kOhm once settled, from the CI run's decks rerun for 10 us).

Fix: readout::detector runs 10 us, after which det moves by less than 0.05 mV per microsecond at ss_cold. The sense bench, the model bench and make datasheet's detector plot all use it.
