"""nilstar sizes segmented current-steering DACs on SKY130."""

__version__ = "0.1.0"
