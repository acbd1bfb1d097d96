# CI on a distribution's own Python

**Seen.** With PATH holding only the system directories, `python3` is the distribution's Python 3.13 under /usr/bin, and `.ci/run` stopped within 3 seconds at its `pip install`: the distribution marks that Python as externally managed and pip refuses to install into it. The sign-off also ran two benches at a time whatever the machine, so a clean-clone run on eight cores took 57 to 70 minutes against the specification's aim of 30.

**Cause.** `.ci/run` installed pytest, numpy and matplotlib into whatever `python3` came first on the path, and `make signoff` fixed the job count at two.

**Fix.** `.ci/run` installs the apt package python3-venv, creates a virtual environment under build/venv, installs the packages into it and puts it first on the path, so that the unit tests and every bench command run the same Python. `make signoff` runs a bench for every two cores present, at least two. A run of `.ci/run` with `make lint unit` in place of `make test`, on a clean clone with an empty HOME and PATH holding only the system directories, installed into a 3.13 environment and passed the unit tests. The whole run's wall time and CPU sum on eight cores are in the datasheet's sign-off section.
