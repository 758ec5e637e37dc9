# ---------------------------------------------------------------------------
# fit.py  least-squares polynomial fit
# ---------------------------------------------------------------------------
import math


def _numbers(values, name):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} holds a value that is not a number") from error
    if not all(math.isfinite(value) for value in numbers):
        raise ValueError(f"{name} holds a value that is not finite")
    return numbers


def _solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    scale = max(abs(rows[k][k]) for k in range(size))
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) <= 1e-12 * scale:
            raise ValueError("the x values do not determine the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]

    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def polynomial(xs, ys, degree):
    if not isinstance(degree, int) or degree < 0:
        raise ValueError(f"degree must be a whole number, got {degree!r}")
    xs = _numbers(xs, "xs")
    ys = _numbers(ys, "ys")
    if len(xs) != len(ys):
        raise ValueError(f"{len(xs)} x values against {len(ys)} y values")
    if len(xs) < degree + 1:
        raise ValueError(f"{len(xs)} points are too few for degree {degree}")

    # centred and scaled x
    centre = sum(xs) / len(xs)
    scale = max(abs(x - centre) for x in xs) or 1.0
    zs = [(x - centre) / scale for x in xs]

    # normal equations
    size = degree + 1
    powers = [sum(z ** k for z in zs) for k in range(2 * size - 1)]
    matrix = [[powers[i + j] for j in range(size)] for i in range(size)]
    vector = [sum(y * z ** i for z, y in zip(zs, ys)) for i in range(size)]
    scaled = _solve(matrix, vector)

    # back to raw x: sum b_k ((x - centre) / scale)**k
    coefficients = [0.0] * size
    for k, b in enumerate(scaled):
        for j in range(k + 1):
            coefficients[j] += b * math.comb(k, j) * (-centre) ** (k - j) / scale ** k
    return tuple(coefficients)
