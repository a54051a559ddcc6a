* no_models: the model include of decks whose stand-in cell holds only sources
