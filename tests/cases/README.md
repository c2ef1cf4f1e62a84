# Test inputs

Every file under this folder is an input of the project's own tests in tests/, one folder per test folder. None is a build product. The files named `.log`, `.rpt`, `.lyrdb` and `.dat` are a few lines each, written in the format of the tool that the tested procedure reads (ngspice, the OpenROAD flow, KLayout's DRC), with values chosen for a known answer or broken on purpose (the `garbled`, `truncated`, `missing` and `no_` cases). Where a folder has a `generate.tcl`, the files that it names are written by it from closed-form signals and say so.
