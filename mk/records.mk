NOISE_CORNERS ?= tt slow fast
NOISE_SAMPLES ?= 1048576
NOISE_SEED    ?= 1
RECORDS_PAGE  ?= doc/model-records.rst

.PHONY: test-records model-noise model-ecg model-linearity

# measurement procedures of the long records
test-records:
	$(TCLSH) tests/all.tcl tests/records

# outside CI: each target runs the model bench at its corners first, then its record on the model, and
# writes its section of the page, failures too
model-noise: seq extract
	$(TCLSH) tcl/records/noise.tcl '$(NOISE_CORNERS)' $(NOISE_SAMPLES) $(NOISE_SEED) build/records/noise $(RECORDS_PAGE)

model-ecg: seq extract
	$(TCLSH) tcl/records/ecg.tcl tt build/records/ecg $(RECORDS_PAGE) doc/plots/model_ecg

model-linearity: seq extract
	$(TCLSH) tcl/records/linearity.tcl tt build/records/linearity $(RECORDS_PAGE)
