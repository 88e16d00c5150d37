# UBEX

UBEX is a cell library and a clockless crossing macro on IHP SG13G2. It carries data words from a 1.2 V digitiser to a 3.3 V output stage with a four-phase bundled-data handshake. The macro is tiled from the library's own cells: Muller C-elements and a mutex for the controller, level shifters on request, acknowledge and data, and a matched delay on the request.

## Commands

| Command | Does |
|---|---|
| `make` | sets up the Python environment, rebuilds every listed cell and view from source, and runs `signoff run signoff/ubex.toml` |
| `make test` | sets up, runs pytest on the project's own code, then the same build and `signoff run` |

`make cells`, `make views` and `make signoff` run one stage. `make update-views` copies the rebuilt LEF into views/ for a commit. `make strawman` redraws the template strawman and runs the kit's DRC on it.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. The specification's limits are in signoff/ubex.limits.toml, a locked copy that is never edited.

## Tools

| Tool | Used for |
|---|---|
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | rules, device PCells, models, Magic set-up |
| KLayout 0.30 and its Python module | layouts and the kit's DRC |
| Magic 8.3 | LEF abstracts |
| Netgen, ngspice | used by `signoff` for LVS and simulation |
| lclayout 0.0.18 | transistor placement and routing of single-supply cells |
| `signoff` | the sign-off |
| Python 3.11, GNU Make | the build; `make` installs the pinned packages of requirements.txt into .venv |

`.ci/run` installs the Debian packages it needs, checks for the rest, and runs `make test`.
