# CI: the benches' Python is the system's

Seen: on this machine `python3` in PATH is a pyenv interpreter (3.11, with
/opt/eda's site-packages: numpy, no matplotlib), ahead of the system's
/usr/bin/python3 (3.13), where apt installs python3-numpy and
python3-matplotlib. So `make lock` failed at `import matplotlib` even after
apt had installed it, and a bench's numpy was whichever PATH gave first; on
a fresh machine, pip into the system Python stops at PEP 668 (design review,
F16).

Cause: the Makefile called `python3` and signoff's bench commands say
`python3`, both resolved through PATH.

Fix: numpy and matplotlib come from apt only (.ci/run). The Makefile's
PYTHON is /usr/bin/python3 where it exists, and every recipe puts
build/bin/ (a link python3 -> PYTHON) first in PATH, so the benches signoff
starts from make use the same interpreter. .ci/run checks that
/usr/bin/python3 imports both before anything long, and sets MPLCONFIGDIR
under build/ so an empty HOME holds nothing matplotlib needs.
