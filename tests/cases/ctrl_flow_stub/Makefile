# Stand-in for the stock flow in the flow script's tests

# Write the reports that a run leaves, from tests/cases, when finish is made. STUB_FAIL names a
# stage that fails and STUB_SKIP a report that is not written.
cases := $(ALTSEN_ROOT)/tests/cases
logs := $(WORK_HOME)/logs/ihp-sg13g2/altsen_ctrl/base
reports := $(WORK_HOME)/reports/ihp-sg13g2/altsen_ctrl/base

.PHONY: synth floorplan place cts route finish elapsed

synth floorplan place cts route:
	@echo "stub: $@"
	@test "$(STUB_FAIL)" != "$@"

finish:
	@echo "stub: $@ with CLK_TRANSITIONS $(CLK_TRANSITIONS)"
	@test "$(STUB_FAIL)" != "$@"
	mkdir -p $(logs) $(reports)
	cp $(cases)/ctrl_route_clean.log $(logs)/5_2_route.log
	cp $(cases)/ctrl_route_drc_empty.rpt $(reports)/5_route_drc.rpt
	cp $(cases)/ctrl_physical_only.txt $(reports)/6_physical_only.txt
	test "$(STUB_SKIP)" = timing || cp $(cases)/ctrl_timing.rpt $(reports)/6_finish_corners.rpt

elapsed:
	@echo "Log                            Elapsed/s Peak Memory/MB  sha1sum .odb [0:20)"
	@echo "5_2_route                             11            577 233a93faf12f79de7951"
	@echo "Total                                 29            577"
