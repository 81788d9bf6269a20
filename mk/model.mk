# Period model: parameters from the model bench, and the sweep

ifeq ($(.DEFAULT_GOAL),)
.DEFAULT_GOAL := all
endif

# The sign-off folder whose model bench made the parameters, and its corners.
# The extremes of ss and ff devices against R and C come from crossings/coqlo_crossings.toml,
# one corner to a run folder, for example
#   signoff sim crossings/coqlo_crossings.toml model --corner ss_high_27 --out build/signoff/model_ss_high_27
#   make model-params MODEL_RUN=build/signoff/model_ss_high_27 MODEL_CORNERS=ss_high_27
MODEL_RUN ?= build/signoff/coqlo
MODEL_CORNERS ?= tt ss ff
MODEL_EXTREMES := ss_high_27 ss_low_27 ff_high_27 ff_low_27

.PHONY: model-params model-extremes sweep

model-params:
	@for corner in $(MODEL_CORNERS); do \
	  test -s $(MODEL_RUN)/spec/model/$$corner/params.json || { echo "no model parameters for $$corner in $(MODEL_RUN)"; exit 1; }; \
	done
	mkdir -p coqlo/params
	for corner in $(MODEL_CORNERS); do cp $(MODEL_RUN)/spec/model/$$corner/params.json coqlo/params/$$corner.json; done

# The four extremes one after the other, outside CI (SIGNOFF_FLAGS=--schematic
# while the layouts change). A row missed at an extreme still leaves its
# parameters, which are copied, and the exit status keeps the miss.
model-extremes:
	@status=0; for corner in $(MODEL_EXTREMES); do \
	  signoff sim crossings/coqlo_crossings.toml model --corner $$corner --out build/signoff/model_$$corner $(SIGNOFF_FLAGS) || status=1; \
	  $(MAKE) --no-print-directory model-params MODEL_RUN=build/signoff/model_$$corner MODEL_CORNERS=$$corner || exit 1; \
	done; exit $$status

sweep:
	$(PYTHON) -m coqlo.model sweep --codes 0:63 --temp -40:105
