from .measure import MeasureError, compliance, copy_error, edge, output_resistance, read_table, settle_error, window_mean
