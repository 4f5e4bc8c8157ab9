import os


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"environment variable {name} is not set")
    return value


def run_file(name):
    path = os.path.join(environment("SIGNOFF_DIR"), name)
    if not os.path.isfile(path):
        raise ValueError(f"{path}: file not found")
    return path
