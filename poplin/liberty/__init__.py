from .model import Attr, Group, Value, number_text
from .parser import LibertyError, parse, parse_file, read_header
from .table import Table, TableError, interpolate, lookup, read_table
from .writer import write

__all__ = ["Attr", "Group", "LibertyError", "Table", "TableError", "Value", "interpolate", "lookup",
           "number_text", "parse", "parse_file", "read_header", "read_table", "write"]
