# Measurement test inputs

`ngspice_small.txt` is generated: `ngspice -b ngspice_small.cir` writes it
(wrdata with wr_singlescale and wr_vecnames). The known-answer tests
(model/tests/test_meas.cpp) read it as a waveform that ngspice itself wrote.
