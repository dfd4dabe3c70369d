[[corner]]
name = "typ"
process tt
