Output common mode on mismatch samples
======================================

The CMFB senses the output common mode through a 0.385 divider into a diode-loaded pair, whose loop gain leaves the output common mode wherever the pair's offset puts it. The cmrr bench now prints the distance of the output common mode from VDD/2 in its operating point as `outcm_error_mv`. On the 20-sample mismatch run at tt it ranges from 0.50 to 25.7 mV, with sample 20 at 25.7 mV and sample 13 at 20.6 mV beyond the 20 mV that the wake-up row allows, and sample 19 at 19.98 mV just inside (`signoff sim signoff/wimqfg.toml cmrr --corner tt --samples 20`, revision 4c9fd84). The nominal circuit sits 5.0 mV from VDD/2 at tt.

More gain ahead of CMC is needed to pull the common mode in on every sample (design review, F8). The project row on this figure stays open until then.
