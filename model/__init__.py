# ----------------------------------------------------------------------------
# model/__init__.py   link model of one data bit
# ----------------------------------------------------------------------------

from model import prbs, link, pda, bathtub, case, training

__all__ = ["prbs", "link", "pda", "bathtub", "case", "training"]
