from model.bench import main

main()
