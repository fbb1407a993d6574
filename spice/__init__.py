# ----------------------------------------------------------------------------
# spice/__init__.py   ngspice runs for the project's benches
# ----------------------------------------------------------------------------

from spice.ngspice import Corner, Deck, SimulationError, cpu_minutes, cpu_split, run, run_many, root

__all__ = ["Corner", "Deck", "SimulationError", "cpu_minutes", "cpu_split", "run", "run_many", "root"]
