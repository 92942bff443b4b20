import statistics

from poplin.char.checks import CheckError, Row, relative

PATH_BOUND = 0.10             # OpenSTA path arrival against ngspice of the same chain
EDGES = ("rise", "fall")
ANALYSES = ("max", "min")


def path_errors(chain, spice, sta):
    """{(edge, analysis): relative error of the arrival at the chain's output} from the ngspice
    arrivals {edge: [ps per stage]} and OpenSTA's {edge: {analysis: [ps per stage]}}."""
    stages = len(chain.stages)
    errors = {}
    for edge in EDGES:
        if edge not in spice or len(spice[edge]) != stages:
            raise CheckError(f"chain {chain.name}: ngspice gave no {edge} arrival at every stage")
        for analysis in ANALYSES:
            timed = sta.get(edge, {}).get(analysis)
            if timed is None or len(timed) != stages:
                raise CheckError(f"chain {chain.name}: OpenSTA gave no {analysis} {edge} arrival at every stage")
            if not spice[edge][-1] > 0:
                raise CheckError(f"chain {chain.name}: ngspice {edge} arrival {spice[edge][-1]} is not positive")
            errors[(edge, analysis)] = relative(timed[-1], spice[edge][-1])
    return errors


def path_rows(chain, spice, sta):
    limit = PATH_BOUND
    rows = []
    for (edge, analysis), error in path_errors(chain, spice, sta).items():
        rows.append(Row("timed_path", f"{chain.name}/{edge}/{analysis}", sta[edge][analysis][-1],
                        spice[edge][-1], "ps", error * 100, limit * 100, "%", abs(error) <= limit))
    return rows


# FIGURES

def worst(errors):
    """(key, error) of the largest magnitude; the first listed of equal magnitudes."""
    if not errors:
        raise CheckError("no path error to pick the worst from")
    key = max(errors, key=lambda item: abs(errors[item]))
    return key, errors[key]


def median(values):
    values = list(values)
    if not values:
        raise CheckError("no path error to take the median of")
    return statistics.median(values)


def summary(errors):
    """min, median and max of signed errors and the count past the bound."""
    values = list(errors.values())
    return {"min": min(values), "median": median(values), "max": max(values),
            "past": sum(abs(value) > PATH_BOUND for value in values), "count": len(values)}
