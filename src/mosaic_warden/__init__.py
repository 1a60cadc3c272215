"""mosaic-warden: radiation-tolerant SKY130 standard cells and the QA kit that checks a cell library."""

__version__ = "0.1.0"
