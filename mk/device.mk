NGSPICE ?= ngspice

DEVICE_BUILD   := build/device
DEVICE_CORNERS := tt slow fast
DEVICE_MODELS   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# process and temperature of the three corners; the device bench has no supply
device_tt   := mos_tt cap_typ 27
device_slow := mos_ss cap_wcs 0
device_fast := mos_ff cap_bcs 70

.PHONY: device
device: $(foreach corner,$(DEVICE_CORNERS),$(DEVICE_BUILD)/$(corner)/device.log)
	@for corner in $(DEVICE_CORNERS); do \
	  echo "== $$corner"; \
	  grep -E '^[a-z0-9_]+ = |^width ' $(DEVICE_BUILD)/$$corner/device.log; \
	done

$(DEVICE_BUILD)/%/device.log: benches/device.sp
	@test -n '$(device_$*)' || { echo "device: no corner named $*"; exit 1; }
	@mkdir -p $(@D)
	@set -- $(device_$*); \
	printf '.lib %s/models/cornerMOSlv.lib %s\n.lib %s/models/cornerCAP.lib %s\n.temp %s\n' \
	  '$(DEVICE_MODELS)' $$1 '$(DEVICE_MODELS)' $$2 $$3 > $(@D)/corner.spice
	cp '$(DEVICE_MODELS)/.spiceinit' $(@D)/.spiceinit
	cp benches/device.sp $(@D)/device.sp
	cd $(@D) && PDK_ROOT='$(PDK_ROOT)' PDK=ihp-sg13g2 $(NGSPICE) -b device.sp > device.log 2>&1 \
	  || { tail -n 20 device.log; exit 1; }
	@! grep -qiE '^error|error:' $@ || { grep -iE 'error' $@; rm -f $@.failed; mv $@ $@.failed; exit 1; }

# noise floor model of the input
.PHONY: test-floor
test-floor:
	$(TCLSH) tests/all.tcl tests/floor

# noise floor model against the channel's .noise at each corner, on the schematic
FLOOR_CORNERS ?= tt fast slow
.PHONY: floor
floor: device seq
	@for corner in $(FLOOR_CORNERS); do \
	  echo "== $$corner"; \
	  $(SIGNOFF) sim signoff/floor/floor.toml floor --corner $$corner --schematic > build/device/floor.$$corner.log 2>&1 \
	    || { tail -n 5 build/device/floor.$$corner.log; exit 1; }; \
	  $(TCLSH) tcl/floor/floor.tcl build/device/$$corner/device.log build/signoff/floor.sim.floor/spec/floor/$$corner || exit 1; \
	done
