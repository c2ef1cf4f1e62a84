# wimqfg::records

The package measures the long records that `make model-noise`, `make model-ecg` and `make model-linearity` run on the real-number model, and writes their sections of doc/model-records.rst. Each target runs tcl/records/noise.tcl, ecg.tcl or linearity.tcl, which first runs the model bench (`signoff sim signoff/wimqfg.toml model`) at its corner into build/records/, then its testbench from benches/records/ in Icarus with the model_params.svh of that run. These targets are outside CI and `make test`. Every run writes its section, also when a corner fails, and then exits with status 1.

| target | corners | testbench | record |
| --- | --- | --- | --- |
| `make model-noise` | `NOISE_CORNERS` (tt slow fast) | noise_tb.sv | `NOISE_SAMPLES` (1048576) samples at 10 kHz, seed `NOISE_SEED` (1), about 10 minutes a corner |
| `make model-ecg` | tt | ecg_tb.sv | 10 s synthetic ECG with wake-up, and doc/plots/model_ecg.png |
| `make model-linearity` | tt | linearity_tb.sv | 20 Hz sine at 14 amplitudes from 0.5 to 30 mV peak |

## Procedures

Every list argument must hold plain decimal numbers (`nan`, `inf` and hex are refused). The Fourier transform and the least-squares solution are tcllib's (`math::fourier`, `math::linearalgebra`).

| procedure | returns | fails when |
| --- | --- | --- |
| `band_power values rate f1 f2 segment` | power in the band f1 to f2 Hz, by Welch's method | the band leaves 0 to rate/2 or is narrower than two bins, the segment is not a power of two of at least 16, the record is shorter than one segment, or a sample is not a number |
| `band_rms values rate f1 f2 segment` | its square root | as `band_power` |
| `gain_fit time input output` | least-squares slope of output against input, with an offset and a ramp in time fitted beside it | the lists differ in length, hold fewer than ten points or a non-number, or the input is flat |
| `baseline_recovery time baseline tolerance after` | `settle_time` of wimqfg::measure with the last baseline as reference and no hold | fewer than three samples, or as `settle_time` |
| `compression amplitudes gains` | fall of each gain in dB below the first | the amplitudes do not increase, the lists differ in length or hold a non-number |
| `compression_point amplitudes compression level` | first amplitude where the compression rises through `level`, linear in between, or an empty string | the smallest amplitude is already compressed by `level` |
| `model_bench root corner out` | dict of the run folder and the bench's figures | signoff sim fails, or the run printed no `noise_spice_uv`, `noise_fit_uv` or `gain_model_db`, or wrote no model_params.svh |
| `simulate root bench parameters folder ?overrides?` | the `name = number` lines that the testbench displays | iverilog or vvp fails, or the log holds an error or "never rose" |
| `write_section path head name text` | nothing; replaces the text between `.. begin NAME` and `.. end NAME`, starting a missing page from `head` (`page_head` holds every section) and appending a section that is not there | the markers are out of order |
| `list_table headings rows` | a reStructuredText list table | a row has the wrong number of cells |

`band_power` removes each segment's mean, applies a periodic Hann window, and divides each periodogram by the window's mean square, so that a stationary signal keeps its power. The segments overlap by half. Each bin stands for the frequencies within half a bin width of its centre and counts for the share of that width inside the band, which matters at 0.5 Hz, where the model's leakage noise falls as 1/f^2.

`make test-records` runs the tcltest cases in tests/records, which need iverilog on the path for the two run cases.
