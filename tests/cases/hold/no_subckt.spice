* no cell here
