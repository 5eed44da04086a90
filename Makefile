PYTHON := .venv/bin/python
CONFIG := signoff/lacos.toml
CORNER ?= tt

.PHONY: venv test signoff loop vco pump outbuf divider results

venv: .venv/bin/python
.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $(CONFIG)

# Closed loop at one corner, then the lock-transient plot
loop: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) doc/plots.py lock build/signoff/lacos.sim.loop/spec/loop/$(CORNER)/settle_errors.txt doc/lock_transient_$(CORNER).png

vco: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) vco --corner $(CORNER)
	$(PYTHON) doc/plots.py tuning build/signoff/lacos.sim.vco/spec/vco/$(CORNER)/tuning.csv doc/tuning_$(CORNER).png

pump: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) pump --corner $(CORNER)

# Output buffer at typical, at fast and at the slow-and-cold crossing
outbuf:
	signoff sim $(CONFIG) outbuf --corner tt --out build/signoff/outbuf_tt
	signoff sim $(CONFIG) outbuf --corner fast --out build/signoff/outbuf_fast
	signoff sim $(CONFIG) outbuf --corner slow --at temp=-40 --out build/signoff/outbuf_slow_cold

# Divider chain and converter at typical and at the slow-and-cold crossing
divider: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) divider --corner tt --out build/signoff/divider_tt
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) divider --corner slow --at temp=-40 --out build/signoff/divider_slow_cold

# Results table of the last whole sign-off run
results: venv
	$(PYTHON) doc/results.py build/signoff/lacos/spec/values.csv "signoff run signoff/lacos.toml" > doc/results.md
