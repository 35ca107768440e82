"""DCO law of the logic bench's plant"""

from model.plant import DcoLaw, LawPoint


def sample_law(seed_weights=(1.0, 1.004, 0.997, 1.003, 0.998, 1.002, 1.0)):
    """DCO law near the range and fine-bank gain of the first DCO schematic at tt, at -40 and 125 C"""
    def point(temperature, k, base, step, duty):
        weights = tuple(step * (1 << bit) * share for bit, share in enumerate(seed_weights))
        return LawPoint(temperature, k, base, weights, duty)
    return DcoLaw(point(-40.0, 0.70e-12, 690.0, 32.0, 8e-12), point(125.0, 0.92e-12, 610.0, 27.0, 12e-12))


def slow_law():
    """The sample law slowed so that its top band reaches only about 0.95 GHz"""
    law = sample_law()
    return DcoLaw(LawPoint(law.cold.temperature, 1.2e-12, 877.0, law.cold.weights, 8e-12),
                  LawPoint(law.hot.temperature, 1.3e-12, 877.0, law.hot.weights, 12e-12))


class CachedLaw:
    """A law that keeps its point at the last temperature, since the plant asks for it twice a cycle"""

    def __init__(self, law):
        self.law = law
        self.temperature, self.cached = None, None

    def point(self, temperature):
        if temperature != self.temperature:
            self.temperature, self.cached = temperature, self.law.point(temperature)
        return self.cached

    def period(self, coarse, fine, temperature):
        return self.point(temperature).period(coarse, fine)
