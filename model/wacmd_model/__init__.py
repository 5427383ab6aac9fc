"""wacmd_model: the loop model"""
from .params import Params, CORNERS
from .loop import Loop, INPUTS, EVENTS

__all__ = ["Params", "Loop", "CORNERS", "INPUTS", "EVENTS"]
