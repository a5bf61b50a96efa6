# Model sweep Q read on the detector's dead zone

The model bench took fr and Q from the model's det swept from 8 to 12 MHz, with the -3 dB threshold at 1/sqrt(2) of the peak above the level with the drive off. At ss_cold this gave Q of 55.2, against 49.5 at tt (model bench, model).

Cause: the model's detector follows the peakdet_gain bench's line, det - vcm = offset + slope x amplitude. At ss_cold that line has an offset of -14.83 mV and a slope of 0.7346, where the other corners have -1.91 mV (tt), -1.78 mV (ss) and +3.69 mV (ff) (peakdet_gain bench, schematic). Below about 20 mV of amplitude the detector reads its floor, which is the drive-off level of 0.8100 V. Eight of the 45 sweep points sat there (8.0 to 8.8 MHz and 10.6 to 12.0 MHz, within 1 uV of the floor). The floor is therefore not the level of zero amplitude, and a threshold taken above it was 4.35 mV too high (0.8709 V against 0.8666 V). The band narrowed from 203 to 179 kHz, and Q read 14% high (the ss_cold run's swept levels, extracted both ways). At tt the offset of -1.9 mV moved the threshold by 0.56 mV and Q by 1.5%.

Fix: the extractor maps each det level back through the block bench's line, amplitude = (det - vcm - offset) / slope, and takes the -3 dB points at 1/sqrt(2) of the peak amplitude. A sample within 1 mV of the drive-off level counts as the floor. When the -3 dB level falls at or below the floor, or a band edge would be interpolated from a floor sample, the bench stops with an error instead of printing a figure. The model bench then read as follows (model, `signoff sim` at one corner on one core, CPU time of the whole bench):

| Corner | fr | Q before | Q after | detector_error_pct | CPU |
|---|---|---|---|---|---|
| ss_cold | 9.8730 MHz | 55.24 | 48.60 | 2.52% | 148 s |
| tt | 9.8779 MHz | 49.53 | 48.79 | 0.42% | 156 s |

fr and detector_error_pct did not change. The same bench before the fix took 136 s at ss_cold and 132 s at tt. The machine was shared during all four runs, so the CPU times differ by more than the extraction costs.
