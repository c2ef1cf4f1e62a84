# wimqfg::measure

The package turns the data files of the wimqfg testbenches into signoff figures. A figure that the deck's own `meas` or control-block arithmetic can measure is printed by the deck (ac, cmrr and swing benches). The other decks write their vectors with `wrdata` after `set wr_singlescale` and `set wr_vecnames`, and the post script of that bench (benches/post/) reads them from `$SIGNOFF_DIR` and prints one `name = number` line per figure. The noise deck writes its integrated noise with `print all` instead. A figure that cannot be computed raises a Tcl error, and the post script then exits with status 1 and prints the message on stderr.

Every post script first reads the deck's own log, `$SIGNOFF_DIR/run.log`, and fails when the DC operating point did not converge. ngspice then falls back to a pseudo-transient that leaves high-impedance nodes unsettled, and still reports success.

A post script loads the package from its own location:

```tcl
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require wimqfg::measure
namespace import ::wimqfg::measure::*
```

## Procedures

Every list argument must hold plain decimal numbers (`nan`, `inf` and hex are refused), the scale must increase strictly, and x and y must have the same length of at least two points. Interpolation is linear in time, and linear in log10 of the frequency in `phase_margin`. The least-squares solution, the interpolation and the complex arithmetic are tcllib's (`math::linearalgebra`, `math::interpolate`, `math::complexnumbers`).

| procedure | returns | fails when |
| --- | --- | --- |
| `read_table path ?required?` | dict of lower-case column name to list of numbers | the file is missing or empty, holds fewer than two data rows, has a number or a repeated name in its header, a non-numeric or ragged row, a scale that does not increase, or lacks a column named in `required` |
| `column table name` | one column, matched case-insensitively | the column is absent |
| `read_print path` | flat list of lower-case name and number, in file order, repeated names kept | the file is missing or empty, or a line is not `name = number` |
| `require_dc_op path` | nothing | the log is missing or empty, or a line holds `Transient op started`, `Transient op failed` or `DC solution failed` (the message names the line) |
| `crossing x y level direction ?after?` | first x at or after `after` where y passes `level` going `rise` or `fall` | there is no such crossing |
| `settle_time t y ref tol ?after? ?hold?` | time of the last exit into the band \|y - ref\| <= tol, or `after` when the signal is inside the band throughout | the last sample is outside the band, or the record ends less than `hold` after the returned time |
| `phase_margin f mag_db phase_deg` | dict with `fc` (first fall of the loop gain through 0 dB) and `pm` (180 plus the unwrapped phase there) | there is no falling 0 dB crossing, or the phase at the lowest frequency lies outside -180 to 180 degrees |
| `tian_loop f vxa vya irb` | list of two lists, the loop gain in dB and its phase in degrees (above -180 and up to 180) | a probe list differs in length from `f` or holds other than `{re im}` pairs, V(y) or irb is zero, Tv + Ti is -2, or the loop gain is zero |
| `sine_fit t y f t1 t2` | dict with `amplitude`, `phase` (degrees), `offset`, `slope` (per second) and `residual` (rms) | `f` is not positive, `t1` is not below `t2`, the window reaches outside the record, fewer than 50 samples fall in it, or the window is so short against the period that the sine cannot be told from the offset and the ramp |
| `noise_devices pairs ?prefix?` | dict of device instance to its total, from the names `<prefix>_<device>` (`inoise_total` by default) | a device total is negative or not a number |
| `worst values ?mode?` | dict with `value` and `index` of the minimum (`min`, the default) or maximum (`max`), the first one on a tie | the list is empty or holds a non-number |
| `signoff_dir` | the folder named by `SIGNOFF_DIR` | the variable is unset or names no folder |
| `pd_release time pd ready vdd` | list of the time of PD's fall through VDD/2 once the supply is at 90 % of its highest value, and of READY's first rise through VDD/2 after it | the supply, PD or READY never crosses |
| `step label script` | the result of `script`, run in the caller's frame | `script` fails; its message is prefixed with `label:` |
| `figure name value` | prints `name = value` with six significant digits | |

`ref` in `settle_time` is a number or a list on the same grid as `t`. When `hold` is omitted, the band must hold for a tenth of the time from `after` to the end of the record. A signal that is still inside the band only for its last few samples is therefore never reported as settled.

`phase_margin` unwraps the phase so that it moves by less than 180 degrees between points, starting from the value at the lowest frequency. The loop gain must be written as the return ratio of a negative-feedback loop, so that a stable loop starts near 0 degrees.

`tian_loop` combines the two runs of the null double injection (Tian's method) at a loop broken between the amplifier side x and the feedback side y. `vxa` and `vya` are V(x) and V(y) in the voltage injection, where a series source sets V(y) - V(x) = 1. `irb` is the current from x into the feedback side through the series source in the current injection, where the source is 0 V and 1 A is injected into x. With Tv = -vxa/vya and Ti = (1 - irb)/irb, the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). It holds for any output and load impedance at the break, where -vxa/vya alone does not, and with a reverse path it is the return ratio of the non-reciprocal part of the circuit seen at the break. T is the return ratio of a negative-feedback loop, so it goes straight to `phase_margin`.

`sine_fit` fits a sin(2πft) + b cos(2πft) + c + d (t - tm) by least squares to the samples from `t1` to `t2`, where tm is the middle of the window. The samples carry trapezoidal weights, so a stretch of fine time steps does not pull the fit. `amplitude` is the root sum of squares of a and b, `phase` the angle of the sine referred to t = 0, `offset` the value c at the window centre, and `residual` the weighted rms of what the fit leaves. A component at another frequency that does not complete whole periods in the window leaks into the four terms. A 50 Hz term over one period of 20 Hz leaks 0.30 to 0.39 of its amplitude into the 20 Hz amplitude, depending on its phase.

`noise_devices` takes the names that end in a device instance, `<letter>.<path>.<element>` with the element `nsg13_lv_nmos`, `nsg13_lv_pmos`, `nr1` (rhigh) or a diode `d<name>`. A name that extends a listed device by `_` and a generator name is a component of it and is dropped. This also holds for diode generators such as `douter_id`, which read like diode names. ngspice can print a name twice, and the larger value is kept.

## Post scripts

| script | reads | prints |
| --- | --- | --- |
| wakeup.tcl | `wakeup.dat` (`time pd ready vod vodref vocm vdd`) | `t_wake_ms`, `t_ready_ms`, `t_diff_ms`, `t_cm_ms` |
| op.tcl | nothing but `run.log` | nothing, for the benches that print their own figures |
| stability.tcl | every `loop_<name>.dat` (`frequency vxa_re vxa_im vya_re vya_im irb_re irb_im`), at least `ecg`, `emg`, `cmfb_ecg` and `cmfb_emg` | `pm_<name>_deg`, `fc_<name>_hz` |
| noise.tcl | `noise_shares.txt` (`print all` of the `noise2` plot) | `vin_rms_uv`, twenty `share <device> <uV> <percent>` lines, `share_<group>_uv`, `vin_share_sum_uv` |
| ecg.tcl | `ecg.dat` (`time vod vin ready pd vdd`) | `gain_db`, `phase_deg`, `fit_residual_mv` |

Every script also reads `run.log`.

The wake-up time is measured from t0, the first fall of PD through vdd/2 once the supply has reached 90% of its highest value. READY must then rise through vdd/2, the differential output must settle within 10 mV of `vodref`, and the output common mode within 20 mV of vdd/2 taken sample by sample. `t_wake_ms` is the latest of the three. Both outputs must stay inside their bands for 0.5 ms before the record ends, so the deck must run at least that long past the slowest exit.

The ac deck measures its own figures with `meas` and writes `ac_<mode>.dat` (`frequency gdb`) only for the datasheet. `gain_<mode>_db` is the gain at 20 Hz. The lower and upper corners (`flow_<mode>_hz`, `fhigh_<mode>_hz`) are the first rise and the last fall of the gain through 3 dB below its maximum over the sweep, which is printed as `peak_<mode>_db` at `fpeak_<mode>_hz`. A mode whose maximum lies at either end of the sweep gets no corner, and a corner whose end of the sweep lies within 3 dB of the maximum is not printed, so its row fails for want of a figure.

The cmrr deck prints `outcm_error_mv`, the distance of the output common mode from VDD/2 in its operating point, beside `cmrr50_db`. Both are measured only from a plausible operating point.

The swing deck finds the largest 20 Hz differential input whose gain is less than 1 dB below the gain at 0.5 mV peak, and prints it as `vin_peak_mv`. Each run is a transient of two periods from the operating point, and the gain of the fundamental is taken over the second period from the Fourier integrals of the differential output and input (`meas ... integ`). After the reference run and a run at 20 mV, which must compress by 1 dB or more, nine bisection steps leave the figure at most 0.04 mV below the 1 dB point. `search_vin_mv` and `search_gain_db` list every run.

The stability deck breaks each loop at the amplifier outputs and runs the two injections of `tian_loop`. For the differential and common-mode loops it combines both outputs before writing, so every column holds one complex quantity. A stability run with a loop that cannot be measured still prints the others, then fails.

The noise deck runs `.noise` with a points-per-summary value of 1, without which ngspice lists only the two totals in the `noise2` plot and no device. Only the `inoise_` lines are used. The devices are ranked and summed by their totals alone, because the components of OSDI devices are not reliable (an `_idid` component can exceed its device's total). The percentage on a share line is the share of the total power. The run fails when the file has no `inoise_total`, lists no device total, or the device totals carry more than 1% above the total power. They may fall short of it, because correlated terms are not listed. `vin_share_sum_uv` is the root sum of squares of the device totals, and so of the groups.

The groups are a table at the top of noise.tcl. A device falls in the first group whose block and instance patterns match the last two elements of its instance path, and in `other` when none does. A group that matches no device prints 0.

| group | block | instance |
| --- | --- | --- |
| `input_pairs` | `xfdda` | `xm1*`, `xm2*` |
| `leakers` | any | `xl*` |
| `gate_resets` | `xfdda` | `xr*` |
| `pseudo_resistors` | `xfb` | `xp*` |
| `fast_settle` | `xfb` | `xs*` |
| `well_diodes` | any | `xd*` |

The input pairs are tied to the FDDA because the bias block also holds `xm1*` and `xm2*` mirrors.

The ECG gain is measured over exactly one period of the 20 Hz input, starting 2 ms (`delay` in ecg.tcl) after READY rises through vdd/2. READY counts only after PD has fallen through vdd/2 on a supply at 90% of its highest value, as in the wake-up measurement, so a READY glitch while PD still holds the channel down is passed over. vod and vin are each fitted with `sine_fit`, `gain_db` is the ratio of their amplitudes and `phase_deg` the phase of vod relative to vin. An inverted output therefore shows the right gain and a phase near 180 degrees. `fit_residual_mv` is the residual of the vod fit and holds whatever of the output is not 20 Hz, mains pickup included. Mains on the output leaks into the gain as described under `sine_fit`, by up to 0.17 dB for 5 mV on a 100 mV output. Besides the failures of `sine_fit`, the run fails when the input has no 20 Hz amplitude above round-off.

## Tests

`make test-measure` runs tests/all.tcl on tests/measure, which runs every tcltest file in that folder and prints a closing `N passed, N failed, N skipped` line. The post script tests read the cases under tests/cases/measure/post/, which are written by tests/cases/measure/generate.tcl. The cases under tests/cases/measure/table/ are written by hand. The logs among them use ngspice's own messages, and run_transient_failed.log is the log of an ngspice run whose operating point failed. After a change to the generator the cases must be written again with `make measure-cases` and committed with it. The generator clears tests/cases/measure/post/ first.

The loop tests and the stability cases build their probe data from closed-form models in tests/measure/probe.tcl, which has its own complex arithmetic so that the cases do not depend on the package. The models are an amplifier behind a frequency-dependent output impedance driving the input impedance of its feedback network, the same amplifier with a reverse capacitance from its output to its input, and a general non-reciprocal two-port.

The figures that a deck measures itself are tested by running the deck. tests/measure/deck.tcl writes a copy of the bench deck with the project's cells replaced by a stand-in from tests/cases/measure/decks/ and its parameters ahead of the deck, runs ngspice on it and reads the `name = number` lines as signoff does. The stand-ins are ideal sources, resistors and capacitors with a response known in closed form, and they keep the internal nodes that the decks check on the operating point. These tests need ngspice on the path.

crossings.test covers the reading of the corners and of signoff's verdicts in tcl/crossings/crossings.tcl, which `make crossings` runs to write doc/crossings.rst.
