class CannedRunner:
    """Answers each deck with values(deck) and keeps the decks it was given."""

    def __init__(self, values):
        self.values = values
        self.decks = []

    def run(self, decks, label=""):
        self.decks += decks
        return [self.values(deck) for deck in decks]
