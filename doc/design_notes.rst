Design notes
============

Each failure met while building the lane, with its cause and the fix. Figures name the run that gave them.

Bench and measurement
---------------------

- **Repeated time points in wrdata files.** The first behavioural lane run stopped in the wrdata reader on a repeated time stamp. ngspice takes steps far shorter than the printed digits at the PWL breakpoints, so a time can print twice. The reader now keeps the last row of each repeated time and still rejects a time that falls, which is how a second plot shows up.
- **Behavioural lane first.** Before any transistor block, the driver, channel and pads were closed into an ideal 100 ohm termination and a tanh slicer sampled on an ideal clock at the eye centre. It checked 260 bits with no error and a 0.73 UI eye at the 60 mV contour at the pads (tests/test_lane_behavioural.py, ngspice, no device models). The same test flips the slicer and expects the comparison to report inverted data, which proves the alignment search.
