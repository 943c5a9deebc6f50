<!-- ------------------------------------------------------------------------
     flow_core_margin.md   demkap_ctrl routing stalled beside the power ring
     ------------------------------------------------------------------------ -->

# demkap_ctrl routing stalled beside the power ring

## 1 Failure

In the first trial runs of flow/run_flow.py, made while the flow was built and not kept, detailed routing of demkap_ctrl took 19 iterations and about 4 minutes to clear one Metal3 spacing violation between the clk pin and a VDD via stack. The block has 159 cells.

## 2 Cause

The platform's core margin of 17.5 µm leaves the power ring 1.2 µm from the die's edge, so a pin on the edge sits beside the ring's via stacks with little room for its wire.

## 3 Fix

flow/config.mk sets CORE_MARGIN to 22.5 µm, which leaves about 6 µm. Detailed routing then clears its violations in four iterations, and flow_violations reads 0 in run E3.
