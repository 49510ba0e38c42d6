# Model targets: calibration words and the long spectrum

MODEL_FAST = $(if $(filter lp,$(MODE)),0,1)
MODEL_RUN  = build/signoff/model-$(CORNER)-$(MODE)
MODEL_DIR  = $(MODEL_RUN)/spec/model/$(CORNER)_fast_$(MODEL_FAST)*

.PHONY: model-run

# Run the model bench once, nominal, at CORNER and MODE (fast or lp)
model-run: netlist
	@case "$(MODE)" in fast|lp) ;; *) echo "model: MODE must be fast or lp"; exit 1;; esac
	rm -rf $(MODEL_RUN)
	signoff sim $(CONFIG) model --corner $(CORNER) --at fast=$(MODEL_FAST) --samples 0 --out $(MODEL_RUN) \
	  || echo "model: signoff sim reported the rows above as missed; the words below come from the same run"
	@test -f $(MODEL_DIR)/command.log || { echo "model: no log under $(MODEL_RUN)"; exit 1; }

# Print each bank's words as the model's calibration forms them, and from the seven points
cal: model-run
	@grep -E '^(model: (corner|vref used|stage network)|model (calibration words|stage equations)|agreement_mv: (transistor|model) points)' $(MODEL_DIR)/command.log \
	  || { echo "cal: no words under $(MODEL_RUN)"; exit 1; }

# Write the model's long spectrum and a picture of it
sndr: model-run
	@mkdir -p build/model
	$(PYTHON) scripts/model_sndr.py $(MODEL_DIR)/codes.txt --cycles 1021 \
	  --spectrum build/model/sndr_$(CORNER)_$(MODE).txt --png build/model/sndr_$(CORNER)_$(MODE).png
