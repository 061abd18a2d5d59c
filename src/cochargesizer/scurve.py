"""Threshold and ENC from the hit counts of an S-curve, by a binomial maximum-likelihood fit of an error function."""

import argparse
import math
import operator
import random
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from . import files, kit

ITERATIONS = 100
HALVINGS = 60
DECREMENT = 1e-12
TAIL = -30.0
LOG_ROOT_TWO_PI = 0.5 * math.log(2 * math.pi)

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
WHOLE = re.compile(r"[-+]?\d+")


@dataclass(frozen=True)
class Fit:
    """Threshold mu and noise sigma in electrons, with their statistical errors."""

    mu: float
    sigma: float
    mu_error: float
    sigma_error: float

    @property
    def sigma_error_pct(self):
        return 100 * self.sigma_error / self.sigma


def log_cdf(z):
    """log of the standard normal CDF, finite far into either tail."""
    if z > 0:
        return math.log1p(-0.5 * math.erfc(z / math.sqrt(2)))
    if z > TAIL:
        return math.log(0.5 * math.erfc(-z / math.sqrt(2)))

    # erfc underflows near z = -38, so use the asymptotic series of the Mills ratio below z = -30
    inverse = 1 / (z * z)
    series = 1 - inverse * (1 - 3 * inverse * (1 - 5 * inverse * (1 - 7 * inverse)))
    return -0.5 * z * z - math.log(-z) - LOG_ROOT_TWO_PI + math.log(series)


def probability(charge, mu, sigma):
    return 0.5 * math.erfc(-(charge - mu) / (sigma * math.sqrt(2)))


def point_terms(eta, hits, trials):
    """Log-likelihood of one point at eta = (x - mu) / sigma, and its first and second derivative in eta."""
    misses = trials - hits
    log_density = -0.5 * eta * eta - LOG_ROOT_TWO_PI
    value = first = second = 0.0
    if hits:
        log_hit = log_cdf(eta)
        ratio = math.exp(log_density - log_hit)
        value += hits * log_hit
        first += hits * ratio
        second -= hits * ratio * (eta + ratio)
    if misses:
        log_miss = log_cdf(-eta)
        ratio = math.exp(log_density - log_miss)
        value += misses * log_miss
        first -= misses * ratio
        second -= misses * ratio * (ratio - eta)
    return value, first, second


def log_likelihood(mu, sigma, charges, hits, trials):
    """Binomial log-likelihood without the constant binomial coefficients."""
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, got {sigma}")
    return sum(point_terms((x - mu) / sigma, k, n)[0] for x, k, n in zip(charges, hits, trials))


def whole(value, name):
    if isinstance(value, bool):
        raise ValueError(f"{name} {value!r} is not a whole number")
    if isinstance(value, float) and value.is_integer():
        return int(value)
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{name} {value!r} is not a whole number") from None


def checked_point(charge, hits, trials):
    try:
        charge = float(charge)
    except (TypeError, ValueError):
        raise ValueError(f"charge {charge!r} is not a number") from None
    if not math.isfinite(charge):
        raise ValueError(f"charge {charge} is not finite")
    hits = whole(hits, "hit count")
    trials = whole(trials, "trial count")
    if trials < 1:
        raise ValueError(f"{trials} trials, need at least 1")
    if hits < 0:
        raise ValueError(f"negative hit count {hits}")
    if hits > trials:
        raise ValueError(f"{hits} hits in only {trials} trials")
    return charge, hits, trials


def checked(charges, hits, trials):
    """The points sorted by charge, after every check that the fit needs."""
    charges, hits, trials = list(charges), list(hits), list(trials)
    if not len(charges) == len(hits) == len(trials):
        raise ValueError(f"{len(charges)} charges, {len(hits)} hit counts and {len(trials)} trial counts: "
                         "every charge needs exactly one of each")
    if len(charges) < 3:
        raise ValueError(f"{len(charges)} points, need at least 3")

    points = []
    for number, point in enumerate(zip(charges, hits, trials), 1):
        try:
            points.append(checked_point(*point))
        except ValueError as error:
            raise ValueError(f"point {number}: {error}") from None
    points.sort()

    # duplicates
    for before, after in zip(points, points[1:]):
        if before[0] == after[0]:
            raise ValueError(f"charge {before[0]:g} e is given twice, merge its counts into one point")

    # a point at exactly 50 % is on neither side
    if not any(2 * k < n for _, k, n in points):
        raise ValueError("no point below 50 %: the charges must reach below the threshold")
    if not any(2 * k > n for _, k, n in points):
        raise ValueError("no point above 50 %: the charges must reach above the threshold")

    interior = sum(0 < k < n for _, k, n in points)
    if interior < 2:
        raise ValueError(f"the fit needs 2 points strictly between 0 % and 100 % and has {interior}, "
                         "because a curve that steps from 0 % to 100 % only bounds sigma from above")
    return points


def start(points, centre, scale):
    """Probit line through the hit fractions, pulled off 0 and 1, as the first (alpha, beta)."""
    normal = statistics.NormalDist()
    rows = [((x - centre) / scale, normal.inv_cdf((k + 0.5) / (n + 1)), n) for x, k, n in points]
    weight = sum(n for _, _, n in rows)
    mean_t = sum(t * n for t, _, n in rows) / weight
    mean_z = sum(z * n for _, z, n in rows) / weight
    spread = sum(n * (t - mean_t) ** 2 for t, _, n in rows)
    beta = sum(n * (t - mean_t) * (z - mean_z) for t, z, n in rows) / spread
    if beta <= 0:
        beta = 1.0
    return mean_z - beta * mean_t, beta


def fit(charges, hits, trials, iterations=ITERATIONS):
    """Fit P(x) = (1 + erf((x - mu) / (sigma sqrt 2))) / 2 to hit counts at charges x in electrons."""
    points = checked(charges, hits, trials)

    # fit eta = alpha + beta t with t = (x - centre) / scale, where the likelihood is concave
    centre = statistics.fmean(x for x, _, _ in points)
    scale = statistics.pstdev(x for x, _, _ in points)
    rows = [((x - centre) / scale, k, n) for x, k, n in points]

    def evaluate(alpha, beta):
        value = g_alpha = g_beta = h_aa = h_ab = h_bb = 0.0
        for t, k, n in rows:
            term, first, second = point_terms(alpha + beta * t, k, n)
            value += term
            g_alpha += first
            g_beta += first * t
            h_aa += second
            h_ab += second * t
            h_bb += second * t * t
        return value, (g_alpha, g_beta), (h_aa, h_ab, h_bb)

    alpha, beta = start(points, centre, scale)
    value, gradient, hessian = evaluate(alpha, beta)
    for _ in range(iterations):
        h_aa, h_ab, h_bb = hessian
        determinant = h_aa * h_bb - h_ab * h_ab
        if not (h_aa < 0 and determinant > 0):
            raise ValueError("the log-likelihood is not concave at the current step, so the fit cannot go on")
        step_alpha = -(h_bb * gradient[0] - h_ab * gradient[1]) / determinant
        step_beta = -(h_aa * gradient[1] - h_ab * gradient[0]) / determinant
        if step_alpha * gradient[0] + step_beta * gradient[1] < DECREMENT:
            break

        # step halving
        length = 1.0
        for _ in range(HALVINGS):
            trial = evaluate(alpha + length * step_alpha, beta + length * step_beta)
            if trial[0] >= value:
                break
            length /= 2
        else:
            raise ValueError(f"no step raises the log-likelihood after {HALVINGS} halvings")
        alpha, beta = alpha + length * step_alpha, beta + length * step_beta
        value, gradient, hessian = trial
    else:
        raise ValueError(f"the fit did not converge within {iterations} iterations")

    if beta <= 0:
        raise ValueError("the best fit falls with charge: the hit fraction must rise from below to above 50 %")

    # errors from the inverse of the observed information, carried to (mu, sigma)
    var_alpha = -h_bb / determinant
    var_beta = -h_aa / determinant
    covariance = h_ab / determinant
    ratio = alpha / beta
    mu_variance = (scale / beta) ** 2 * (var_alpha - 2 * ratio * covariance + ratio * ratio * var_beta)
    return Fit(mu=centre - scale * ratio, sigma=scale / beta,
               mu_error=math.sqrt(mu_variance), sigma_error=scale * math.sqrt(var_beta) / beta ** 2)


def synthetic(mu, sigma, charges, trials, seed):
    """Hit counts drawn at each charge from the model. trials is one count or one per charge."""
    generator = random.Random(seed)
    charges = list(charges)
    if isinstance(trials, int):
        trials = [trials] * len(charges)
    return [sum(generator.random() < probability(x, mu, sigma) for _ in range(n)) for x, n in zip(charges, trials)]


def read(path):
    """(charges, hits, trials) from lines of 'charge hits trials', with # comments and blank lines."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None

    charges, hits, trials = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}: line {number}"
        if len(fields) != 3:
            raise ValueError(f"{where}: {len(fields)} columns, expected 3 (charge hits trials)")
        charge, hit_count, trial_count = fields
        if not NUMBER.fullmatch(charge):
            raise ValueError(f"{where}: charge {charge!r} is not a number")
        for name, field in (("hit count", hit_count), ("trial count", trial_count)):
            if not WHOLE.fullmatch(field):
                raise ValueError(f"{where}: {name} {field!r} is not a whole number")
        try:
            point = checked_point(float(charge), int(hit_count), int(trial_count))
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        charges.append(point[0])
        hits.append(point[1])
        trials.append(point[2])
    return charges, hits, trials


def svg(curves, path, width=640, height=400):
    """An SVG of hit fractions and their fitted curves; curves maps a label to (charges, hits, trials, Fit)."""
    low = min(min(charges) for charges, _, _, _ in curves.values())
    high = max(max(charges) for charges, _, _, _ in curves.values())
    margin = 50

    def x(charge):
        return margin + (charge - low) / (high - low) * (width - 2 * margin)

    def y(fraction):
        return height - margin - fraction * (height - 2 * margin)

    colours = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b"]
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="12">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{margin}" y1="{y(0)}" x2="{width - margin}" y2="{y(0)}" stroke="black"/>',
             f'<line x1="{margin}" y1="{y(0)}" x2="{margin}" y2="{y(1)}" stroke="black"/>',
             f'<text x="{width / 2}" y="{height - 12}" text-anchor="middle">injected charge (e-)</text>',
             f'<text x="{margin}" y="{margin - 20}">hit probability</text>',
             f'<text x="{margin}" y="{y(0) + 15}" text-anchor="middle">{low:.0f}</text>',
             f'<text x="{width - margin}" y="{y(0) + 15}" text-anchor="middle">{high:.0f}</text>']
    for index, (label, (charges, hits, trials, result)) in enumerate(curves.items()):
        colour = colours[index % len(colours)]
        steps = [low + (high - low) * step / 200 for step in range(201)]
        line = " ".join(f"{x(c):.1f},{y(probability(c, result.mu, result.sigma)):.1f}" for c in steps)
        parts.append(f'<polyline points="{line}" fill="none" stroke="{colour}"/>')
        parts += [f'<circle cx="{x(c):.1f}" cy="{y(k / n):.1f}" r="3" fill="{colour}"/>' for c, k, n in zip(charges, hits, trials)]
        parts.append(f'<text x="{width - margin}" y="{margin + 15 * index}" text-anchor="end" fill="{colour}">'
                     f'{label}: mu {result.mu:.1f} e-, sigma {result.sigma:.1f} e-</text>')
    parts.append("</svg>")
    files.replace(path, "\n".join(parts) + "\n")
    return Path(path)


def main(argv=None, prog="python3 -m cochargesizer.scurve"):
    """The fit of a file of hit counts; prog is the program name that its help and errors show."""
    parser = argparse.ArgumentParser(prog=prog, description="Fit an error function to the hit counts of an S-curve by "
                                     "binomial maximum likelihood and print its threshold, ENC and the error of the ENC.")
    parser.add_argument("file", help="a file of lines 'charge hits trials', the charge in electrons")
    args = parser.parse_args(argv)
    try:
        kit.check_environment()
        points = read(args.file)
        try:
            result = fit(*points)
        except ValueError as error:
            raise ValueError(f"{args.file}: {error}") from None
    except (ValueError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"threshold_e = {result.mu:.6f}")
    print(f"enc_e = {result.sigma:.6f}")
    print(f"enc_error_pct = {result.sigma_error_pct:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
