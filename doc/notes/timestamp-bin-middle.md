# Timestamps half an LSB late with fractional end codes

With MIN and MAX taken as fractional code positions from the end bins' counts, the timestamp t = C T - (CODE - MIN) LSB + T [CODE > CUT] placed every hit at the lower edge of its code. An ideal converter in the tests of the code-density script then erred by 0 to 1 LSB, half an LSB late on average, and the synthetic ramp of 31.78 codes a period read 1.0003 LSB at its worst, which fails the 1 LSB check. MIN and MAX from code density are lower bin edges, so the calibration now takes CODE at the middle of its bin (CODE + 1/2) whenever MIN and MAX are fractional, and the same ramp stays within 0.5 LSB with a mean error of zero. The two-point calibration of the conversion bench uses whole codes at both ends, where the half cancels, and is unchanged.
