.PHONY: flow

# the flow's work stays in build/flow, where the routed netlist of the benches comes from
flow: $(LOGIC_ROUTED)
	@cat build/logic_flow.log
