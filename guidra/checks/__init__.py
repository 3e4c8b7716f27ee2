def report(name: str, faults: list[str], passed: str = "") -> int:
    """Print one item's verdict and return 1 when it failed."""
    for fault in faults:
        print(f"FAIL  {name}: {fault}")
    if not faults:
        print(f"PASS  {name}{': ' + passed if passed else ''}")
    return 1 if faults else 0
