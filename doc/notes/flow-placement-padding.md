# Stock flow stopped at detailed placement

The first run of flow/run.sh stopped in 3_5_place_dp with DPL-0039: `set_placement_padding -masters [get_lib_cells sky130_fd_sc_hd__conb_1]` matched no master. With CORNERS = slow fast the flow reads two Liberty files, so get_lib_cells returns two Liberty cells, and set_placement_padding wants master names, not Liberty objects.

The fix is to name the master, `-masters sky130_fd_sc_hd__conb_1`, in flow/pad_conb.tcl. The padding is sourced before detailed placement, before global routing and in the post-CTS repair, which are the flow's legalisations. The run then routed with no violation.
