# Python packages missing on a fresh machine

On a fresh machine `make model-rates` stopped with "No module named 'scipy'", because only `.ci/run` installed the packages of `requirements.txt`, into the system Python, and `make` and `make check` assumed them. A system Python may also refuse `pip install`. `make` now creates `build/venv` from `requirements.txt` and puts its `bin` first on the path of every recipe, so the tests, the layout scripts and the model's runs under signoff all use it. Signoff links a folder with a `pyvenv.cfg` into the copies where it plants faults, so the faults' own `make` calls find the same environment. The CI run of 660e75c built the environment from nothing and passed.
