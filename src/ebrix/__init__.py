"""ebrix: a QA kit for standard-cell libraries, and the ebrix_sc7t library drawn with it."""
__version__ = "0.1.0"
