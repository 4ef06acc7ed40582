from .fet import chain, fet
from .tap import tap
from .via import via_stack

__all__ = ["chain", "fet", "tap", "via_stack"]
