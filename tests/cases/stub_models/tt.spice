* An empty device-model section, for test decks whose device under test uses no device model.
