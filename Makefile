# Megdel: the main job and the tests. Both install what they need first.
#   make loop   the whole transistor loop at tt, 150 MHz: its figures and the lock transient plot
#   make test   the whole sign-off run (signoff/megdel.toml) and the project's pytest
PYTHON ?= python3
SIM = build/signoff/megdel.sim.loop/spec/loop/tt

.PHONY: setup loop test signoff pytest behavioural clean

setup:
	bash scripts/setup.sh

loop: setup
	signoff sim signoff/megdel.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py $(SIM)/loop.raw doc/plots/lock_transient_tt.png

test: setup
	bash scripts/test.sh

behavioural:
	bash benches/behavioural/run.sh

clean:
	rm -rf build
