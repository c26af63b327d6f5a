# datasheet curves from a sign-off run (model and settle at tt)
PLOT_RUN ?= build/signoff/mica_lift

.PHONY: plots
plots:
	$(PYTHON) -m mica.plots --run $(PLOT_RUN) --out doc
