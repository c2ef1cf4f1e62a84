include mk/seq.mk
include mk/measure.mk
