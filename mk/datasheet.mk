# datasheet curves from a sign-off run (model and settle at tt)
PLOT_RUN ?= build/signoff/mica_lift
PLOT_SETTLE_RUN ?= $(PLOT_RUN)
PLOT_NAME ?= runs in $(PLOT_RUN)

.PHONY: plots
plots:
	$(PYTHON) -m mica.plots --run $(PLOT_RUN) --settle-run $(PLOT_SETTLE_RUN) --out doc --name "$(PLOT_NAME)"
