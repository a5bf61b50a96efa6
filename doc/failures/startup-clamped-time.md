# Start-up time clamped at zero

The start-up bench replaced a negative start-up time with 0. The row's lone maximum was then met by a figure that the bench had set, and a sign error in the measurement would have passed as well.

Fix: the signed time is printed. With the blocks themselves as loads, the bias reaches 90% of its final current 0.37 to 1.22 us before the supply reaches 90% of its final value (startup at tt, ss, ss_cold and ff), so the figure is negative and the bench lists it under as_printed, with the reason beside it in the configuration.
