"""model_params: the behavioural model's parameters from block simulations at this corner."""

from lewleak import characterise, model, spice


def main():
    found, run = characterise.parameters(characterise.UNITS, characterise.THRESHOLD)
    corner = spice.corner()
    model.save(found, corner["dir"] / "model_params.json",
               "model_params at %s, code %d" % (corner["name"], characterise.UNITS))
    spice.report(**characterise.figures(found), trip_points=run.accepted_points)


if __name__ == "__main__":
    spice.bench("model_params", main)
