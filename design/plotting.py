# ==============================================================================
# plotting.py : matplotlib set-up shared by the datasheet plots
# ==============================================================================


def pyplot():
    """matplotlib's pyplot on the file-only Agg backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plain_log_ticks(axis, ticks):
    """Plain labels (0.3, 1, 2) at fixed ticks of a log axis, none at its minor ticks."""
    from matplotlib.ticker import FixedLocator, FormatStrFormatter, NullFormatter
    axis.set_major_locator(FixedLocator(ticks))
    axis.set_major_formatter(FormatStrFormatter("%g"))
    axis.set_minor_formatter(NullFormatter())
