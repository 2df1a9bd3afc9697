from model.bench import run

__all__ = ["run"]
