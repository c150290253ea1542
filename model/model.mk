MODEL_BUILD ?= build/model

.PHONY: model logic-bench
