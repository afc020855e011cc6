* HACIF calibration target, one design constant shared with the tuning logic
* The logic counts both edges of each resonator clock over a window of cal_window_ref reference
* cycles and keeps a SAR bit while the two counts' sum is below cal_target. The target is set at
* tt, 1.2 V and 27 C so that the oscillators' mean frequency at the selected code equals the
* normal-mode centre there: 80 MHz plus the offset of the oscillation from the centre
* (doc/notes/calibration.md)
.csparam cal_ref_hz = 20e6
.csparam cal_window_ref = 200
.csparam cal_target = 3186
