from .model import Attr, Group, Value, number_text
from .parser import LibertyError, parse, parse_file, read_header
from .table import lookup
from .writer import write

__all__ = ["Attr", "Group", "LibertyError", "Value", "lookup", "number_text",
           "parse", "parse_file", "read_header", "write"]
