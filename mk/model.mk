# Period model: parameters from the model bench, and the sweep

ifeq ($(.DEFAULT_GOAL),)
.DEFAULT_GOAL := all
endif

# the sign-off folder whose model bench made the parameters
MODEL_RUN ?= build/signoff/coqlo
MODEL_CORNERS := tt ss ff

.PHONY: model-params sweep

model-params:
	@for corner in $(MODEL_CORNERS); do \
	  test -s $(MODEL_RUN)/spec/model/$$corner/params.json || { echo "no model parameters for $$corner in $(MODEL_RUN)"; exit 1; }; \
	done
	mkdir -p coqlo/params
	for corner in $(MODEL_CORNERS); do cp $(MODEL_RUN)/spec/model/$$corner/params.json coqlo/params/$$corner.json; done

sweep:
	$(PYTHON) -m coqlo.model sweep --codes 0:63 --temp -40:105
