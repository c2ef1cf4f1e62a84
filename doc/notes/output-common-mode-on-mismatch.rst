Output common mode on mismatch samples
======================================

The CMFB senses the output common mode through a 0.385 divider into a diode-loaded pair, whose loop gain leaves the output common mode wherever the pair's offset puts it. The cmrr bench now prints the distance of the output common mode from VDD/2 in its operating point as `outcm_error_mv`. On the 20-sample mismatch run at tt it ranges from 0.50 to 25.7 mV, with sample 20 at 25.7 mV and sample 13 at 20.6 mV beyond the 20 mV that the wake-up row allows, and sample 19 at 19.98 mV just inside (`signoff sim signoff/wimqfg.toml cmrr --corner tt --samples 20`, revision 4c9fd84). The nominal circuit sits 5.0 mV from VDD/2 at tt.

More gain ahead of CMC is needed to pull the common mode in on every sample (design review, F8). The project row on this figure stays open until then.

On the input stage with cascoded drains the worst sample is 27.4 mV (5 of 20 beyond 20 mV). Two more loads were tried on the CMFB pair, each with the same 20-sample run at tt and the stability bench at the three corners:

.. list-table::
   :header-rows: 1

   * - CMFB load
     - worst outcm_error_mv
     - pm_cmfb_ecg_deg tt / fast / slow
   * - diode loads (kept)
     - 27.4
     - 66 / 63 / 70
   * - mirror load, CMC at the mirror's output
     - 12.9
     - −0.4 / −14.9 / 11.5
   * - three quarters mirror and one quarter diode, the ratio set by length
     - 35.8
     - 57.8 / 41.2 / 69.5

The mirror load gives the gain, but CMC then becomes a second high-impedance node in the loop, beside the outputs, and the loop has no margin left. The partial mirror keeps some margin but sets its ratio by channel length, whose threshold shift gives a systematic offset larger than the mismatch it removes. The diode loads are kept and the row stays open. A loop with the gain needs its own compensation at CMC, which changes the CMFB margin row and was not attempted here.

A fourth try made the CMFB pair sixteen times larger (16u/4u for 4u/1u), which would cut its own offset by four. The nominal common mode stayed within 4 mV of VDD/2, but the 20-sample run gave 33.2 mV on the worst sample at reltol 1e-2, and at the bench's reltol of 1e-3 one sample's operating point did not converge. The pair's offset is therefore not the main part of the spread, which points at the loop gain that the diode loads leave, and the pair was returned to 4u/1u.

With the core's extraction in the bench, the clean-clone CI run gives 35.3 mV on the worst sample (sample 5), with three of the 20 samples beyond 20 mV.
