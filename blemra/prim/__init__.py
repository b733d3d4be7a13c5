from blemra.prim.crosspair import CrossPair
from blemra.prim.mosstack import MosStack
from blemra.prim.strap import Strap
from blemra.prim.tapring import TapRing
from blemra.prim.tiler import Tiler

__all__ = ["CrossPair", "MosStack", "Strap", "TapRing", "Tiler"]
