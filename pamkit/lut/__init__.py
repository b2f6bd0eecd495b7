from pamkit.lut.table import Table, TableError

__all__ = ["Table", "TableError"]
