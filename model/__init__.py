"""The filter's errors and noise, from block runs of its transistors."""


class ModelError(RuntimeError):
    """A block run, netlist or table that cannot give the model a parameter."""
