* case: comments only
*.subckt fx A Y
