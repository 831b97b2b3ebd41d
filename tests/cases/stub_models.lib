* stub_models: an empty tt section, for test decks whose device under test uses no device model.
.lib tt
.endl tt
